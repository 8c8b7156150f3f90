* Sense-amplifier input offset by bisection on the rbl level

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

* samp 0.5 to 4.5 ns, sae 3.5 to 6 ns, both through kit inverters
vsamp samp_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.5n 0 4.55n {vdd})
vsae sae_n 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd})
xdrv_samp samp samp_n vdrv 0 sg13g2_inv_1
xdrv_sae sae sae_n vdrv 0 sg13g2_inv_1

xdut samp sae rbl vref q qb vdd 0 sense_amp

* output loads
xload_q q_next q vdrv 0 sg13g2_inv_1
xload_qb qb_next qb vdrv 0 sg13g2_inv_1
cwire_q q 0 10f
cwire_qb qb 0 10f

.control
save v(q) v(qb) v(rbl) v(vref) v(sae)
let low = -0.1
let high = 0.1
let gap_low = 0
let gap_high = 0
let reads_high = 0
let reads_low = 0

* The input is read at 3.45 ns, just before sae starts to rise, and the decision
* at 5.9 ns, after samp has fallen and before sae falls.
repeat 10
  let mid = (low + high) / 2
  alterparam delta = $&mid
  reset
  tran 5p 6.5n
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
  echo "error: the decision did not flip between -100 and +100 mV"
end
rusage time
quit
.endc
.end
