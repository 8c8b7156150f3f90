* Sense-amplifier input offset by bisection on the rbl level, among fifteen other columns

.param delta=0

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference as the macro feeds it
vrefsrc vref_src 0 {vdd-0.15}
rref vref_src vref 1k
cref vref 0 1p

* read bitline, precharged, then taken to vref + delta while samp is high
* 10 kOhm with the line and the latch node gives a time constant near 0.3 ns, so rbl has settled long before sae.
vrbl rbl_src 0 pwl(0 {vdd} 0.6n {vdd} 1.1n {vdd-0.15+delta})
rrbl rbl_src rbl 10k
crbl rbl 0 15f

* samp 0.5 to 4.5 ns, sae 3.5 to 6 ns, through kit inverters as strong as the logic's line buffers
vsamp samp_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.5n 0 4.55n {vdd})
vsae sae_n 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd})
xdrv_samp samp samp_n vdrv 0 sg13g2_inv_4
xdrv_sae sae sae_n vdrv 0 sg13g2_inv_4

* one sense_timing for sixteen columns, with the macro's wire estimates on its lines
xtiming samp sae iso_b pre_b_latch tail_on head_b vdd_out vdd 0 sense_timing
cwire_samp samp 0 12.5f
cwire_sae sae 0 12.5f
cwire_iso_b iso_b 0 12.5f
cwire_pre_b_latch pre_b_latch 0 12.5f
cwire_tail_on tail_on 0 12.5f
cwire_head_b head_b 0 12.5f
cwire_vdd_out vdd_out 0 12.5f

xdut iso_b pre_b_latch tail_on head_b rbl vref q qb vdd_out vdd 0 sense_amp

* output loads as in the macro: the data-out register's input and its wire on q, a kit inverter on qb
xload_q q_next q vdrv 0 sg13g2_inv_1
xload_qb qb_next qb vdrv 0 sg13g2_inv_1
cwire_q q 0 6.9f

* fifteen other columns reading a precharged bitline
.subckt column iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv
vrbl rbl_src 0 {vdd}
rrbl rbl_src rbl 10k
crbl rbl 0 15f
xamp iso_b pre_b_latch tail_on head_b rbl vref q qb vdd_out vdd 0 sense_amp
xload_q q_next q vdrv 0 sg13g2_inv_1
xload_qb qb_next qb vdrv 0 sg13g2_inv_1
cwire_q q 0 6.9f
.ends
xcolumn1 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn2 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn3 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn4 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn5 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn6 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn7 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn8 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn9 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn10 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn11 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn12 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn13 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn14 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column
xcolumn15 iso_b pre_b_latch tail_on head_b vref vdd_out vdd vdrv column

.control
save v(q) v(qb) v(rbl) v(vref) v(sae)
let low = -0.06
let high = 0.06
let gap_low = 0
let gap_high = 0
let reads_high = 0
let reads_low = 0

* The input is read at 3.45 ns, just before sae starts to rise, and the decision
* at 5.9 ns, after samp has fallen and before sae falls.
repeat 8
  let mid = (low + high) / 2
  alterparam delta = $&mid
  reset
  tran 10p 6.5n 0 10p
  meas tran q_end find v(q) at=5.9n
  meas tran qb_end find v(qb) at=5.9n
  meas tran rbl_level find v(rbl) at=3.45n
  meas tran vref_level find v(vref) at=3.45n
  if q_end > qb_end
    let high = mid
    let gap_high = rbl_level - vref_level
    let reads_high = reads_high + 1
  else
    let low = mid
    let gap_low = rbl_level - vref_level
    let reads_low = reads_low + 1
  end
  destroy all
end

* A search that never flipped has no offset to give.
if reads_high * reads_low > 0
  let offset = 1000 * (gap_low + gap_high) / 2
  echo "offset_mv = $&offset"
else
  echo "error: the decision did not flip between -60 and +60 mV"
end
rusage time
quit
.endc
.end
