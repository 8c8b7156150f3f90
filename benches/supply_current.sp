supply_current: whole macro, six writes of random data each followed by a read, at 50 MHz, average analog supply current

.include $ROOT/build/logic/leoretain_ctrl_cosim.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/supply_current.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/power_up.inc

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

* bound on the time step through the reads, halved by make half-step
.param step_scale=1
.csparam step_bound={50p*step_scale}

.control
set num_threads=1

* ngspice drops trtol to 1 for the whole circuit with an XSPICE device in it
set xtrtol=3

save vdda#branch
tran 1n 360n 0 $&step_bound
rusage time

* 12 accesses from the rising edge of cycle 4 (100 ns) to that of cycle 16 (340 ns)
meas tran analog avg vdda#branch from=100n to=340n
let analog_ua = -analog * 1e6

* a run that stopped early has no average
let reached = time[length(time) - 1]
if reached lt 359e-9
  echo "error: the transient stopped at $&reached s"
else
  echo "i_supply_ua = $&analog_ua"
end
.endc
.end
