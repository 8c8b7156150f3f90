read_after_write: one column writes a 0 over a 1 and reads it in the next cycle

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 150 mV under vdda through its source impedance
vvref vref_source 0 {vdd-0.15}
rvref vref_source vref 1k
cvref vref 0 1p

* The logic's registered state through kit inverters: a write of 0 from 2 ns
* and a read from 22 ns, each access over at the falling edge 10 ns later.
vactive active_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0 32.05n {vdd})
xin_active active active_n vbench 0 sg13g2_inv_1
vwe we_n 0 pwl(0 0 22n 0 22.05n {vdd})
xin_we we_q we_n vbench 0 sg13g2_inv_1
vdin din_n 0 {vdd}
xin_din din_q din_n vbench 0 sg13g2_inv_1
vfoot foot_n 0 0
xin_foot foot foot_n vbench 0 sg13g2_inv_1

* sequencer gates as the synthesised leoretain_ctrl has them, on vddd
xlow low vddd 0 sg13g2_tielo
xwe_b we_b we_q vddd 0 sg13g2_inv_1
xdin_b din_b din_q vddd 0 sg13g2_inv_1
xreplica_up replica_up wwl15 rwl15 vddd 0 sg13g2_or2_1
xreplica_hold replica_held replica_up vddd 0 sg13g2_dlygate4sd3_1
xprecharge_off precharge_off active replica_up replica_held vddd 0 sg13g2_or3_1
xpre_b_buf pre_b precharge_off vddd 0 sg13g2_buf_4
xpre_ready pre_ready pre_b vddd 0 sg13g2_dlygate4sd3_1
xwrite_n write_n active we_q pre_ready vddd 0 sg13g2_nand3_1
xwrite_go write_go write_n vddd 0 sg13g2_inv_1
xread_n read_n active we_b pre_ready vddd 0 sg13g2_nand3_1
xread_go read_go read_n vddd 0 sg13g2_inv_1
xwen_row wen_row write_n low vddd 0 sg13g2_nor2_1
xren_row ren_row read_n low vddd 0 sg13g2_nor2_1
xwd wd din_q write_go vddd 0 sg13g2_and2_1
xwdb wdb din_b write_go vddd 0 sg13g2_and2_1
xwen_buf wen write_go vddd 0 sg13g2_buf_4
xsamp_buf samp read_go vddd 0 sg13g2_buf_4
.include $ROOT/benches/stimulus/sense_delay.inc
xsae_buf sae sense_delay_end vddd 0 sg13g2_buf_4

* The selected row also stands in for the replica row, whose driver and load it
* shares, so precharge returns as the macro returns it.

* selected row 15
xwl15 wen_row ren_row wwl15 rwl15 vdda 0 wl_driver
xcell15 wwl15 rwl15 bl blb rbl vdda vgnd 0 lector_cell
cw_wwl15 wwl15 0 12.5f
cw_rwl15 rwl15 0 12.5f

* unselected rows, word lines held low by their drivers
xcell0 wwl0 rwl0 bl blb rbl vdda vgnd 0 lector_cell
xwl0 low low wwl0 rwl0 vdda 0 wl_driver
cw_wwl0 wwl0 0 12.5f
cw_rwl0 rwl0 0 12.5f
xcell1 wwl1 rwl1 bl blb rbl vdda vgnd 0 lector_cell
xwl1 low low wwl1 rwl1 vdda 0 wl_driver
cw_wwl1 wwl1 0 12.5f
cw_rwl1 rwl1 0 12.5f
xcell2 wwl2 rwl2 bl blb rbl vdda vgnd 0 lector_cell
xwl2 low low wwl2 rwl2 vdda 0 wl_driver
cw_wwl2 wwl2 0 12.5f
cw_rwl2 rwl2 0 12.5f
xcell3 wwl3 rwl3 bl blb rbl vdda vgnd 0 lector_cell
xwl3 low low wwl3 rwl3 vdda 0 wl_driver
cw_wwl3 wwl3 0 12.5f
cw_rwl3 rwl3 0 12.5f
xcell4 wwl4 rwl4 bl blb rbl vdda vgnd 0 lector_cell
xwl4 low low wwl4 rwl4 vdda 0 wl_driver
cw_wwl4 wwl4 0 12.5f
cw_rwl4 rwl4 0 12.5f
xcell5 wwl5 rwl5 bl blb rbl vdda vgnd 0 lector_cell
xwl5 low low wwl5 rwl5 vdda 0 wl_driver
cw_wwl5 wwl5 0 12.5f
cw_rwl5 rwl5 0 12.5f
xcell6 wwl6 rwl6 bl blb rbl vdda vgnd 0 lector_cell
xwl6 low low wwl6 rwl6 vdda 0 wl_driver
cw_wwl6 wwl6 0 12.5f
cw_rwl6 rwl6 0 12.5f
xcell7 wwl7 rwl7 bl blb rbl vdda vgnd 0 lector_cell
xwl7 low low wwl7 rwl7 vdda 0 wl_driver
cw_wwl7 wwl7 0 12.5f
cw_rwl7 rwl7 0 12.5f
xcell8 wwl8 rwl8 bl blb rbl vdda vgnd 0 lector_cell
xwl8 low low wwl8 rwl8 vdda 0 wl_driver
cw_wwl8 wwl8 0 12.5f
cw_rwl8 rwl8 0 12.5f
xcell9 wwl9 rwl9 bl blb rbl vdda vgnd 0 lector_cell
xwl9 low low wwl9 rwl9 vdda 0 wl_driver
cw_wwl9 wwl9 0 12.5f
cw_rwl9 rwl9 0 12.5f
xcell10 wwl10 rwl10 bl blb rbl vdda vgnd 0 lector_cell
xwl10 low low wwl10 rwl10 vdda 0 wl_driver
cw_wwl10 wwl10 0 12.5f
cw_rwl10 rwl10 0 12.5f
xcell11 wwl11 rwl11 bl blb rbl vdda vgnd 0 lector_cell
xwl11 low low wwl11 rwl11 vdda 0 wl_driver
cw_wwl11 wwl11 0 12.5f
cw_rwl11 rwl11 0 12.5f
xcell12 wwl12 rwl12 bl blb rbl vdda vgnd 0 lector_cell
xwl12 low low wwl12 rwl12 vdda 0 wl_driver
cw_wwl12 wwl12 0 12.5f
cw_rwl12 rwl12 0 12.5f
xcell13 wwl13 rwl13 bl blb rbl vdda vgnd 0 lector_cell
xwl13 low low wwl13 rwl13 vdda 0 wl_driver
cw_wwl13 wwl13 0 12.5f
cw_rwl13 rwl13 0 12.5f
xcell14 wwl14 rwl14 bl blb rbl vdda vgnd 0 lector_cell
xwl14 low low wwl14 rwl14 vdda 0 wl_driver
cw_wwl14 wwl14 0 12.5f
cw_rwl14 rwl14 0 12.5f

* column periphery
xpre pre_b bl blb rbl vdda precharge
xwd_column wen wd wdb bl blb 0 write_driver
xsa iso_b pre_b_latch tail_on head_b rbl vref sa_q sa_qb vdd_out vdda 0 sense_amp
xload_q dout_next sa_q vddd 0 sg13g2_inv_1
xload_qb qb_next sa_qb vddd 0 sg13g2_inv_1
cw_bl bl 0 8.8f
cw_blb blb 0 8.8f
cw_rbl rbl 0 8.8f
cw_sa_q sa_q 0 6.9f

* sense amplifier enables for all sixteen columns
xsense_timing samp sae iso_b pre_b_latch tail_on head_b vdd_out vdda 0 sense_timing

* the array's footer and clamp, on in an access
xfoot vgnd foot 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
xclamp vgnd vgnd 0 0 sg13_lv_nmos w=4u l=0.5u ng=4
cw_vgnd vgnd 0 211.8f

* The fifteen other columns hold only the selected row's cell, so their
* bitlines miss the junctions of fifteen cells. They write and read the same
* data as the column under test.
.subckt column wwl rwl pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd
xcell wwl rwl bl blb rbl vdda vgnd 0 lector_cell
xpre pre_b bl blb rbl vdda precharge
xwd wen wd wdb bl blb 0 write_driver
xsa iso_b pre_b_latch tail_on head_b rbl vref q qb vdd_out vdda 0 sense_amp
xload_q q_next q vddd 0 sg13g2_inv_1
xload_qb qb_next qb vddd 0 sg13g2_inv_1
cw_bl bl 0 8.8f
cw_blb blb 0 8.8f
cw_rbl rbl 0 8.8f
cw_q q 0 6.9f
.ends
xcolumn1 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn2 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn3 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn4 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn5 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn6 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn7 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn8 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn9 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn10 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn11 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn12 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn13 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn14 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column
xcolumn15 wwl15 rwl15 pre_b wen wd wdb iso_b pre_b_latch tail_on head_b vref vdd_out vdda vddd vgnd column

* estimated wire loads of the lines across the columns
cw_pre_b pre_b 0 12.5f
cw_wen wen 0 12.5f
cw_samp samp 0 12.5f
cw_sae sae 0 12.5f
cw_vref vref 0 12.5f
cw_foot foot 0 12.5f
cw_iso_b iso_b 0 12.5f
cw_pre_b_latch pre_b_latch 0 12.5f
cw_tail_on tail_on 0 12.5f
cw_head_b head_b 0 12.5f
cw_vdd_out vdd_out 0 12.5f

* stored states: the word under test holds 1, the unselected cells 0, which
* leak into rbl when it must stay high
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xcolumn1.xcell.q)={vdd} v(xcolumn1.xcell.qb)=0
.ic v(xcolumn2.xcell.q)={vdd} v(xcolumn2.xcell.qb)=0
.ic v(xcolumn3.xcell.q)={vdd} v(xcolumn3.xcell.qb)=0
.ic v(xcolumn4.xcell.q)={vdd} v(xcolumn4.xcell.qb)=0
.ic v(xcolumn5.xcell.q)={vdd} v(xcolumn5.xcell.qb)=0
.ic v(xcolumn6.xcell.q)={vdd} v(xcolumn6.xcell.qb)=0
.ic v(xcolumn7.xcell.q)={vdd} v(xcolumn7.xcell.qb)=0
.ic v(xcolumn8.xcell.q)={vdd} v(xcolumn8.xcell.qb)=0
.ic v(xcolumn9.xcell.q)={vdd} v(xcolumn9.xcell.qb)=0
.ic v(xcolumn10.xcell.q)={vdd} v(xcolumn10.xcell.qb)=0
.ic v(xcolumn11.xcell.q)={vdd} v(xcolumn11.xcell.qb)=0
.ic v(xcolumn12.xcell.q)={vdd} v(xcolumn12.xcell.qb)=0
.ic v(xcolumn13.xcell.q)={vdd} v(xcolumn13.xcell.qb)=0
.ic v(xcolumn14.xcell.q)={vdd} v(xcolumn14.xcell.qb)=0
.ic v(xcolumn15.xcell.q)={vdd} v(xcolumn15.xcell.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}

.option klu

.control
set num_threads=1
save vdda vref rbl sae wwl15 rwl15 sa_q xcell15.qb
* The latch resolves in a few tens of ps, so the step stays under 20 ps.
tran 0.1n 36n 0 20p
rusage time

let supply = v(vdda)[0]
let half = supply / 2

* vref minus rbl at the moment sae crosses half the supply. rbl must
* discharge, and the read device's gate is the storage node that the write
* has just raised.
let t_sae = -1
let t_wwl_off = -1
let t_rwl = -1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_wwl_off when v(wwl15)=$&half fall=1
meas tran t_rwl when v(rwl15)=$&half rise=1
let timed = (t_sae gt 22e-9) and (t_sae lt 32e-9) and (t_wwl_off gt 2e-9) and (t_rwl gt 22e-9)
if timed
  meas tran rbl_level find v(rbl) at=$&t_sae
  meas tran vref_level find v(vref) at=$&t_sae
  meas tran node_written find v(xcell15.qb) at=$&t_wwl_off
  meas tran node_sensed find v(xcell15.qb) at=$&t_sae
  meas tran q_level find v(sa_q) at=31.5n
  let margin_mv = (vref_level - rbl_level) * 1e3
  let t_sae_ns = (t_sae - t_rwl) * 1e9
  let reads = q_level lt half
  echo "t_sae_ns = $&t_sae_ns"
  echo "qb_at_wwl_off_v = $&node_written"
  echo "qb_at_sae_v = $&node_sensed"
  echo "reads_correct = $&reads"
  echo "read_after_write_mv = $&margin_mv"
else
  echo "error: sae or a word line did not switch in its cycle, no read_after_write_mv"
end
.endc
.end
