supply_current: whole macro, six writes of random data each followed by a read, at 50 MHz, average analog supply current

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/supply_current.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/power_up.inc

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

.control
set num_threads=1
save vdda#branch vddd#branch
tran 1n 360n
rusage time

* 12 accesses from the rising edge of cycle 4 (100 ns) to that of cycle 16 (340 ns)
meas tran analog avg vdda#branch from=100n to=340n
meas tran logic avg vddd#branch from=100n to=340n
let analog_ua = -analog * 1e6
let logic_ua = -logic * 1e6
echo "i_logic_ua = $&logic_ua"
echo "i_supply_ua = $&analog_ua"
.endc
.end
