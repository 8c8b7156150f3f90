retention: whole macro holds all 0, then all 1, with ret high and the clock stopped low, then reads two words back

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/retention.inc
.include $ROOT/benches/macro_harness.inc

* every array cell starts holding the value of stored
.param stored=0
.include $ROOT/benches/stimulus/retention_state.inc

* One block of each kind in its retention bias on a supply of its own, for the
* shares. The array's share is what is left of the macro's current.
vshare_wl share_wl 0 {vdd}
xshare_wl share_low share_low share_wwl share_rwl share_wl 0 wl_driver
vshare_wd share_wd 0 {vdd}
xshare_wd share_low share_low share_low share_wd share_wd 0 write_driver
vshare_sa share_sa 0 {vdd}
xshare_sa share_low share_low share_sa vref share_q share_qb share_sa 0 sense_amp
xshare_q share_q_load share_q vbench 0 sg13g2_inv_1
xshare_qb share_qb_load share_qb vbench 0 sg13g2_inv_1
vshare_low share_low_n 0 {vdd}
xshare_low share_low share_low_n vbench 0 sg13g2_inv_1

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

.control
set num_threads=1

* storage nodes of every cell, named as in the extracted array
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = $&row
    set c = $&column
    save xm.xarray.xcell_{$r}_{$c}_q xm.xarray.xcell_{$r}_{$c}_qb
    let column = column + 1
  end
  let row = row + 1
end

* supplies, and the read-back outputs
save vdda#branch vdda xm.xarray.vgnd vshare_wl#branch vshare_wd#branch vshare_sa#branch
let index = 0
while index lt 16
  set i = $&index
  save dout{$i}
  let index = index + 1
end

* A read of word 15 is accepted at 100 ns and ret rises 1 ns later; that read
* must still finish, so dout holds word 15 through the sleep. ret is high from
* 101 ns to 2.11 us. The current is the mean over 1.6 to 2.1 us, and the mean
* over the 0.5 us before must agree within 5%.
let start = 1.6e-6
let stop = 2.1e-6
let early = 1.1e-6
let worst_total = 0
let worst_ground = 0
let correct = 0
let railed = 1
let settled = 1
let state = 0
while state lt 2
  alterparam stored = $&state
  reset
  tran 10n 2200n
  let supply = v(vdda)[0]

  meas tran total avg vdda#branch from=$&start to=$&stop
  meas tran total_early avg vdda#branch from=$&early to=$&start
  meas tran ground avg v(xm.xarray.vgnd) from=$&start to=$&stop
  let total = -total
  let drift = abs(-total_early / total - 1)
  if drift gt 0.05
    let settled = 0
  end

  * 17 word-line drivers, 16 write drivers, 16 sense amplifiers
  meas tran one_wl avg vshare_wl#branch from=$&start to=$&stop
  meas tran one_wd avg vshare_wd#branch from=$&start to=$&stop
  meas tran one_sa avg vshare_sa#branch from=$&start to=$&stop
  let wl = -17 * one_wl
  let wd = -16 * one_wd
  let sa = -16 * one_sa
  let rest = total - wl - wd - sa

  * every storage node within 10% of vdd of its own rail, vgnd or vdda
  let band = 0.1 * supply
  let row = 0
  while row lt 16
    let column = 0
    while column lt 16
      set r = $&row
      set c = $&column
      meas tran node_q find v(xm.xarray.xcell_{$r}_{$c}_q) at=$&stop
      meas tran node_qb find v(xm.xarray.xcell_{$r}_{$c}_qb) at=$&stop
      if state eq 0
        let low = node_q
        let high = node_qb
      else
        let low = node_qb
        let high = node_q
      end
      if (abs(low - ground) gt band) or (high lt supply - band)
        let railed = 0
      end
      let column = column + 1
    end
    let row = row + 1
  end

  * dout during the sleep, then words 0 and 15 read back after the wake in
  * cycles 106 and 107, dout taken 1 ns before the next edge
  let read = 0
  while read lt 3
    if read eq 0
      let when = stop
    else
      let when = (107 + read) * 20e-9 - 1e-9
    end
    let bit = 0
    while bit lt 16
      let level = -1
      meas tran level find v(dout$&bit) at=$&when
      * a failed measure leaves a value outside the rails, which counts as wrong
      let valid = (level gt -0.2) and (level lt supply + 0.2)
      if valid and ((level gt supply / 2) eq state)
        let correct = correct + 1
      end
      let bit = bit + 1
    end
    let read = read + 1
  end

  let ua = total * 1e6
  set s = $&state
  echo "state $s: total $&ua uA, vgnd $&ground V"
  let na_wl = wl * 1e9
  let na_wd = wd * 1e9
  let na_sa = sa * 1e9
  let na_rest = rest * 1e9
  echo "i_wl_driver_{$s}_na = $&na_wl"
  echo "i_write_driver_{$s}_na = $&na_wd"
  echo "i_sense_amp_{$s}_na = $&na_sa"
  echo "i_array_precharge_{$s}_na = $&na_rest"
  echo "settle_drift_{$s} = $&drift"
  let worst_total = (worst_total + total + abs(worst_total - total)) / 2
  let worst_ground = (worst_ground + ground + abs(worst_ground - ground)) / 2
  let state = state + 1
end

rusage time
let worst_ua = worst_total * 1e6
echo "vgnd_v = $&worst_ground"
echo "retention_bits_correct = $&correct"
if railed and settled
  echo "i_retention_ua = $&worst_ua"
else
  echo "error: a storage node is more than 10% of vdd from its rail, or the current has not settled; no i_retention_ua"
end
.endc
.end
