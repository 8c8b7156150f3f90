hold_ratio: LECTOR cell against the plain 6T cell, supply-pin hold current

* supplies, one pin each so the hold currents are measured apart
vlec vdd_lec 0 {vdd}
vref vdd_ref 0 {vdd}
vdrv vdrv 0 {vdd}

* cells under test, bitlines shared and precharged between writes
xlec wwl 0 bl blb rbl vdd_lec 0 0 lector_cell
xref wwl bl blb vdd_ref 0 ref6t_cell
vrbl rbl 0 {vdd}

* write 0 at 10 ns and 1 at 10.01 us, each through kit inverters
xiw wwl wwl_n vdrv 0 sg13g2_inv_1
xib bl bl_n vdrv 0 sg13g2_inv_1
xibb blb blb_n vdrv 0 sg13g2_inv_1
vw wwl_n 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd} 10.01u {vdd} 10.0101u 0 10.013u 0 10.0131u {vdd})
vb bl_n 0 pwl(0 0 9n 0 9.1n {vdd} 14n {vdd} 14.1n 0)
vbb blb_n 0 pwl(0 0 10.009u 0 10.0091u {vdd} 10.014u {vdd} 10.0141u 0)

.control
set num_threads=1
save vlec#branch vref#branch vdd_lec xlec.q xlec.qb xref.q xref.qb
tran 1n 20u

* each state averaged over its last 2 us, after 8 us of settling
meas tran i_lector_0 avg vlec#branch from=8u to=10u
meas tran i_ref6t_0 avg vref#branch from=8u to=10u
meas tran i_lector_1 avg vlec#branch from=18u to=20u
meas tran i_ref6t_1 avg vref#branch from=18u to=20u
meas tran i_lector_0_early avg vlec#branch from=4u to=6u
meas tran i_lector_1_early avg vlec#branch from=14u to=16u
meas tran supply find v(vdd_lec) at=1u
meas tran q_lec_0 find v(xlec.q) at=10u
meas tran qb_lec_0 find v(xlec.qb) at=10u
meas tran q_ref_0 find v(xref.q) at=10u
meas tran qb_ref_0 find v(xref.qb) at=10u
meas tran q_lec_1 find v(xlec.q) at=20u
meas tran qb_lec_1 find v(xlec.qb) at=20u
meas tran q_ref_1 find v(xref.q) at=20u
meas tran qb_ref_1 find v(xref.qb) at=20u

* a latch left at mid-rail would divide two crowbar currents
let band = 0.1 * supply
let low = max(max(q_lec_0, qb_lec_1), max(q_ref_0, qb_ref_1))
let high = min(min(qb_lec_0, q_lec_1), min(qb_ref_0, q_ref_1))
let railed = (low lt band) and (high gt supply - band)

let ratio_0 = i_lector_0 / i_ref6t_0
let ratio_1 = i_lector_1 / i_ref6t_1
let worse = max(ratio_0, ratio_1)
let drift = abs(i_lector_0_early / i_lector_0 - 1) + abs(i_lector_1_early / i_lector_1 - 1)
let na_lec_0 = -i_lector_0 * 1e9
let na_lec_1 = -i_lector_1 * 1e9
let na_ref_0 = -i_ref6t_0 * 1e9
let na_ref_1 = -i_ref6t_1 * 1e9
echo "i_lector_0_na = $&na_lec_0"
echo "i_lector_1_na = $&na_lec_1"
echo "i_ref6t_0_na = $&na_ref_0"
echo "i_ref6t_1_na = $&na_ref_1"
echo "settle_drift = $&drift"
echo "worst_low_node_v = $&low"
echo "worst_high_node_v = $&high"
if railed
  echo "hold_ratio = $&worse"
else
  echo "error: a storage node is more than 10% of vdd from its rail, no hold_ratio"
end
rusage time
.endc
.end
