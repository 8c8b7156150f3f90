function: whole macro writes and reads a checkerboard, its inverse, a single-one and a single-zero word

.include $ROOT/build/logic/leoretain_ctrl_cosim.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/function.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/power_up.inc

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

* The sense latch resolves in a few tens of picoseconds, so the time step is
* bounded through the whole run. make half-step sets step_scale to 0.5.
.param step_scale=1
.csparam step_bound={50p*step_scale}

.control
set num_threads=1

* With an XSPICE device in the circuit ngspice drops trtol to 1 everywhere.
* 3 keeps the run short, and 7 stopped on a too small time step.
set xtrtol=3

save vdda vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 1n 925n 0 $&step_bound
rusage time

let supply = v(vdda)[0]
let period = 12.5e-9

* checkerboard reads: cycles 20 to 35 and, inverted, 52 to 67; bit b of word w is (b + w) mod 2
* dout is taken at the falling edge and read 1 ns before the next rising edge
let correct = 0
let read = 0
while read lt 32
  let inverse = floor(read / 16)
  let word = read - 16 * inverse
  let cycle = 20 + read + 16 * inverse
  let when = (cycle + 2) * period - 1e-9
  let bit = 0
  while bit lt 16
    let level = -1
    meas tran level find v(dout$&bit) at=$&when
    let sum = bit + word + inverse
    let expected = sum - 2 * floor(sum / 2)
    * a failed measure leaves a value outside the rails, which counts as wrong
    let valid = (level gt -0.2) and (level lt supply + 0.2)
    if valid and ((level gt supply / 2) eq expected)
      let correct = correct + 1
    end
    let bit = bit + 1
  end
  let read = read + 1
end

* single-one word 0x0100 read in cycle 70, single-zero word 0xfff7 in cycle 71
let single = 0
let first = 72 * period - 1e-9
let second = 73 * period - 1e-9
let bit = 0
while bit lt 16
  let level = -1
  meas tran level find v(dout$&bit) at=$&first
  let valid = (level gt -0.2) and (level lt supply + 0.2)
  if valid and ((level gt supply / 2) eq (bit eq 8))
    let single = single + 1
  end
  let level = -1
  meas tran level find v(dout$&bit) at=$&second
  let valid = (level gt -0.2) and (level lt supply + 0.2)
  if valid and ((level gt supply / 2) eq (bit ne 3))
    let single = single + 1
  end
  let bit = bit + 1
end

* vref excursion over the whole run against its level before the first access
let idle = 5 * period - 5e-9
meas tran vref_idle find v(vref) at=$&idle
let excursion = vecmax(abs(v(vref) - vref_idle)) * 1e3

* a run that stopped early reads nothing
let reached = time[length(time) - 1]
if reached lt 924e-9
  echo "error: the transient stopped at $&reached s"
else
  echo "bits_correct = $&correct"
  echo "single_bits_correct = $&single"
  echo "vref_excursion_mv = $&excursion"
end
.endc
.end
