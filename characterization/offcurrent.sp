* sg13_lv off current against W and L, gate at source, drain at vd
.include corner.inc

.param wdev=1u ldev=0.13u vd=1.32

* nmos: gate, source and bulk at ground
vdn dn 0 {vd}
xn dn 0 0 0 sg13_lv_nmos w={wdev} l={ldev}

* pmos: gate, source and bulk at vd, drain at ground
vsp sp 0 {vd}
xp 0 sp sp sp sg13_lv_pmos w={wdev} l={ldev}

.control
set num_threads=1
set wd=( 0.15u 0.2u 0.3u 0.5u 1u )
set ld=( 0.13u 0.18u 0.25u 0.5u 1u )
set vds=( 1.32 0.95 )
echo "type w l vd_v ioff_na_per_um" > offcurrent.dat
foreach v $vds
  foreach w $wd
    foreach l $ld
      alterparam wdev = $w
      alterparam ldev = $l
      alterparam vd = $v
      reset
      op
      let inn = -i(vdn) / @n.xn.nsg13_lv_nmos[w] * 1e-6 * 1e9
      let ipp = -i(vsp) / @n.xp.nsg13_lv_pmos[w] * 1e-6 * 1e9
      echo "nmos $w $l $v $&inn" >> offcurrent.dat
      echo "pmos $w $l $v $&ipp" >> offcurrent.dat
    end
  end
end
quit
.endc
.end
