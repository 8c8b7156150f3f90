array_read: read-bitline development of the drawn array, row 15 read with 0 stored in every column

.include $ROOT/cells/precharge.spice
.include $ROOT/cells/write_driver.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/sense_timing.spice
.include $ROOT/cells/wl_driver.spice
.include $ROOT/benches/array_state.inc

* supplies
vdd vdd 0 {vdd}

* reference, 150 mV under vdd through its source impedance
vvref vref_source 0 {vdd-0.15}
rvref vref_source vref 1k
cvref vref 0 1p

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rep_wwl rep_rwl foot vdd 0 bitcell_array

* controls: precharge released at 2 ns, then row 15's read word line and the sense
* amplifiers' input isolation at 2.5 ns; the footer stays on
vpre pre_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vread read_in 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
vfoot foot_in 0 {vdd}
xpre_inv pre_b pre_in vdd 0 sg13g2_inv_8
xread_inv ren15 read_in vdd 0 sg13g2_inv_1
xsamp_inv samp read_in vdd 0 sg13g2_inv_4
xfoot_inv foot foot_in vdd 0 sg13g2_inv_1
xlow low vdd 0 sg13g2_tielo

* word-line drivers, only row 15 reads
xwl0 low low wwl0 rwl0 vdd 0 wl_driver
xwl1 low low wwl1 rwl1 vdd 0 wl_driver
xwl2 low low wwl2 rwl2 vdd 0 wl_driver
xwl3 low low wwl3 rwl3 vdd 0 wl_driver
xwl4 low low wwl4 rwl4 vdd 0 wl_driver
xwl5 low low wwl5 rwl5 vdd 0 wl_driver
xwl6 low low wwl6 rwl6 vdd 0 wl_driver
xwl7 low low wwl7 rwl7 vdd 0 wl_driver
xwl8 low low wwl8 rwl8 vdd 0 wl_driver
xwl9 low low wwl9 rwl9 vdd 0 wl_driver
xwl10 low low wwl10 rwl10 vdd 0 wl_driver
xwl11 low low wwl11 rwl11 vdd 0 wl_driver
xwl12 low low wwl12 rwl12 vdd 0 wl_driver
xwl13 low low wwl13 rwl13 vdd 0 wl_driver
xwl14 low low wwl14 rwl14 vdd 0 wl_driver
xwl15 low ren15 wwl15 rwl15 vdd 0 wl_driver
xwl_rep low low rep_wwl rep_rwl vdd 0 wl_driver

* column periphery as in the macro: precharge, idle write driver, sense amplifier with both outputs loaded
xpre0 pre_b bl0 blb0 rbl0 vdd precharge
xpre1 pre_b bl1 blb1 rbl1 vdd precharge
xpre2 pre_b bl2 blb2 rbl2 vdd precharge
xpre3 pre_b bl3 blb3 rbl3 vdd precharge
xpre4 pre_b bl4 blb4 rbl4 vdd precharge
xpre5 pre_b bl5 blb5 rbl5 vdd precharge
xpre6 pre_b bl6 blb6 rbl6 vdd precharge
xpre7 pre_b bl7 blb7 rbl7 vdd precharge
xpre8 pre_b bl8 blb8 rbl8 vdd precharge
xpre9 pre_b bl9 blb9 rbl9 vdd precharge
xpre10 pre_b bl10 blb10 rbl10 vdd precharge
xpre11 pre_b bl11 blb11 rbl11 vdd precharge
xpre12 pre_b bl12 blb12 rbl12 vdd precharge
xpre13 pre_b bl13 blb13 rbl13 vdd precharge
xpre14 pre_b bl14 blb14 rbl14 vdd precharge
xpre15 pre_b bl15 blb15 rbl15 vdd precharge
xwd0 low low low bl0 blb0 0 write_driver
xwd1 low low low bl1 blb1 0 write_driver
xwd2 low low low bl2 blb2 0 write_driver
xwd3 low low low bl3 blb3 0 write_driver
xwd4 low low low bl4 blb4 0 write_driver
xwd5 low low low bl5 blb5 0 write_driver
xwd6 low low low bl6 blb6 0 write_driver
xwd7 low low low bl7 blb7 0 write_driver
xwd8 low low low bl8 blb8 0 write_driver
xwd9 low low low bl9 blb9 0 write_driver
xwd10 low low low bl10 blb10 0 write_driver
xwd11 low low low bl11 blb11 0 write_driver
xwd12 low low low bl12 blb12 0 write_driver
xwd13 low low low bl13 blb13 0 write_driver
xwd14 low low low bl14 blb14 0 write_driver
xwd15 low low low bl15 blb15 0 write_driver
xsense_timing samp low iso_b pre_b_latch tail_on head_b vdd_out vdd 0 sense_timing
xsa0 iso_b pre_b_latch tail_on head_b rbl0 vref q0 qb0 vdd_out vdd 0 sense_amp
xsa1 iso_b pre_b_latch tail_on head_b rbl1 vref q1 qb1 vdd_out vdd 0 sense_amp
xsa2 iso_b pre_b_latch tail_on head_b rbl2 vref q2 qb2 vdd_out vdd 0 sense_amp
xsa3 iso_b pre_b_latch tail_on head_b rbl3 vref q3 qb3 vdd_out vdd 0 sense_amp
xsa4 iso_b pre_b_latch tail_on head_b rbl4 vref q4 qb4 vdd_out vdd 0 sense_amp
xsa5 iso_b pre_b_latch tail_on head_b rbl5 vref q5 qb5 vdd_out vdd 0 sense_amp
xsa6 iso_b pre_b_latch tail_on head_b rbl6 vref q6 qb6 vdd_out vdd 0 sense_amp
xsa7 iso_b pre_b_latch tail_on head_b rbl7 vref q7 qb7 vdd_out vdd 0 sense_amp
xsa8 iso_b pre_b_latch tail_on head_b rbl8 vref q8 qb8 vdd_out vdd 0 sense_amp
xsa9 iso_b pre_b_latch tail_on head_b rbl9 vref q9 qb9 vdd_out vdd 0 sense_amp
xsa10 iso_b pre_b_latch tail_on head_b rbl10 vref q10 qb10 vdd_out vdd 0 sense_amp
xsa11 iso_b pre_b_latch tail_on head_b rbl11 vref q11 qb11 vdd_out vdd 0 sense_amp
xsa12 iso_b pre_b_latch tail_on head_b rbl12 vref q12 qb12 vdd_out vdd 0 sense_amp
xsa13 iso_b pre_b_latch tail_on head_b rbl13 vref q13 qb13 vdd_out vdd 0 sense_amp
xsa14 iso_b pre_b_latch tail_on head_b rbl14 vref q14 qb14 vdd_out vdd 0 sense_amp
xsa15 iso_b pre_b_latch tail_on head_b rbl15 vref q15 qb15 vdd_out vdd 0 sense_amp
xload_q0 load_q0 q0 vdd 0 sg13g2_inv_1
xload_q1 load_q1 q1 vdd 0 sg13g2_inv_1
xload_q2 load_q2 q2 vdd 0 sg13g2_inv_1
xload_q3 load_q3 q3 vdd 0 sg13g2_inv_1
xload_q4 load_q4 q4 vdd 0 sg13g2_inv_1
xload_q5 load_q5 q5 vdd 0 sg13g2_inv_1
xload_q6 load_q6 q6 vdd 0 sg13g2_inv_1
xload_q7 load_q7 q7 vdd 0 sg13g2_inv_1
xload_q8 load_q8 q8 vdd 0 sg13g2_inv_1
xload_q9 load_q9 q9 vdd 0 sg13g2_inv_1
xload_q10 load_q10 q10 vdd 0 sg13g2_inv_1
xload_q11 load_q11 q11 vdd 0 sg13g2_inv_1
xload_q12 load_q12 q12 vdd 0 sg13g2_inv_1
xload_q13 load_q13 q13 vdd 0 sg13g2_inv_1
xload_q14 load_q14 q14 vdd 0 sg13g2_inv_1
xload_q15 load_q15 q15 vdd 0 sg13g2_inv_1
xload_qb0 load_qb0 qb0 vdd 0 sg13g2_inv_1
xload_qb1 load_qb1 qb1 vdd 0 sg13g2_inv_1
xload_qb2 load_qb2 qb2 vdd 0 sg13g2_inv_1
xload_qb3 load_qb3 qb3 vdd 0 sg13g2_inv_1
xload_qb4 load_qb4 qb4 vdd 0 sg13g2_inv_1
xload_qb5 load_qb5 qb5 vdd 0 sg13g2_inv_1
xload_qb6 load_qb6 qb6 vdd 0 sg13g2_inv_1
xload_qb7 load_qb7 qb7 vdd 0 sg13g2_inv_1
xload_qb8 load_qb8 qb8 vdd 0 sg13g2_inv_1
xload_qb9 load_qb9 qb9 vdd 0 sg13g2_inv_1
xload_qb10 load_qb10 qb10 vdd 0 sg13g2_inv_1
xload_qb11 load_qb11 qb11 vdd 0 sg13g2_inv_1
xload_qb12 load_qb12 qb12 vdd 0 sg13g2_inv_1
xload_qb13 load_qb13 qb13 vdd 0 sg13g2_inv_1
xload_qb14 load_qb14 qb14 vdd 0 sg13g2_inv_1
xload_qb15 load_qb15 qb15 vdd 0 sg13g2_inv_1

.option klu

.control
set num_threads=1
save vdd rwl15 xarray.xcell_15_0.q
let index = 0
while index lt 16
  set i = $&index
  save rbl{$i}
  let index = index + 1
end
tran 10p 5n 0 5p
rusage time

let supply = v(vdd)[0]
let half = supply / 2
meas tran word_line when v(rwl15)=$&half rise=1
meas tran stored find v(xarray.xcell_15_0.q) at=$&word_line

* each column's precharged level at the word line's edge, and the moment it is 275 mV lower
let slowest = 0
let missed = 0
let index = 0
while index lt 16
  set i = $&index
  meas tran start find v(rbl{$i}) at=$&word_line
  let target = start - 0.275
  let developed = -1
  meas tran developed when v(rbl{$i})=$&target fall=1 td=$&word_line
  if (developed lt word_line) or (start lt supply - 0.05)
    let missed = missed + 1
  else
    let delay = developed - word_line
    let slowest = (slowest + delay + abs(slowest - delay)) / 2
  end
  let index = index + 1
end

let slowest_ns = slowest * 1e9
let stored_mv = stored * 1e3
echo "stored_q_mv = $&stored_mv"
echo "columns_not_developed = $&missed"
if (missed eq 0) and (stored lt 0.1 * supply)
  echo "rbl_development_ns = $&slowest_ns"
else
  echo "error: a read bitline did not start precharged or did not fall 275 mV, or the read cell did not hold 0; no rbl_development_ns"
end
.endc
.end
