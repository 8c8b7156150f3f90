* lector_cell hold butterfly, bitlines precharged, footed ground lifted to 0.25 V

.param vground=0.25
.csparam vmax={vdd}

* supplies and precharged bitlines
vsupply vdd 0 dc {vdd}
vground vss 0 dc {vground}
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}
vrbl rbl 0 dc {vdd}
vwwl wwl 0 dc 0
vrwl rwl 0 dc 0

xc wwl rwl bl blb rbl vdd vss 0 lector_cell

* forcing sources
* Only one storage node may be forced in each sweep, and the mismatch draw
* must stay the same for both, so each node is driven through a resistor that
* alter switches between 1 mohm and 1e30 ohm. At ss_cold the storage nodes
* are held by femtoamperes, so the open value must stay far above 1e15 ohm.
vforce_q force_q 0 dc 0
rforce_q force_q xc.q 1m
vforce_qb force_qb 0 dc 0
rforce_qb force_qb xc.qb 1e30

.control
* qb against q
dc vforce_q 0 $&vmax 5m
let q_in = v(xc.q)
let qb_out = v(xc.qb)
set forward = $curplot

* q against qb
alter rforce_q 1e30
alter rforce_qb 1m
dc vforce_qb 0 $&vmax 5m
let qb_in = v(xc.qb)
let q_out = v(xc.q)

* one table for analysis/butterfly.py
let q_in = {$forward}.q_in
let qb_out = {$forward}.qb_out
let rail_vdd = v(vdd)
let rail_vss = v(vss)
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat q_in qb_out qb_in q_out rail_vdd rail_vss
let points = length(q_out)
echo "butterfly_points = $&points"
rusage time
.endc
.end
