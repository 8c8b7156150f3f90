function: whole macro writes and reads a checkerboard, its inverse, a single-one and a single-zero word

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/function.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/power_up.inc

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

.control
set num_threads=1
save vdda vref xm.pre_b
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xm.wwl0 xm.wwl1 xm.wwl2 xm.wwl3 xm.wwl4 xm.wwl5 xm.wwl6 xm.wwl7
+ xm.wwl8 xm.wwl9 xm.wwl10 xm.wwl11 xm.wwl12 xm.wwl13 xm.wwl14 xm.wwl15
+ xm.rwl0 xm.rwl1 xm.rwl2 xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7
+ xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11 xm.rwl12 xm.rwl13 xm.rwl14 xm.rwl15
tran 1n 925n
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

* any word line: running maximum of the 32 lines
let line = v(xm.wwl0)
let row = 0
while row lt 16
  let other = v(xm.wwl$&row)
  let line = (line + other + abs(line - other)) / 2
  let other = v(xm.rwl$&row)
  let line = (line + other + abs(line - other)) / 2
  let row = row + 1
end

* precharge fully off (pre_b at 90%) before a line starts to open (10%), and back after it closed
let low = 0.1 * supply
let high = 0.9 * supply
let gap = 1
let access = 1
while access le 68
  let pre_off = -1
  let line_on = -1
  let line_off = -1
  let pre_on = -1
  meas tran pre_off when v(xm.pre_b)=$&high rise=$&access
  meas tran line_on when line=$&low rise=$&access
  meas tran line_off when line=$&low fall=$&access
  meas tran pre_on when v(xm.pre_b)=$&high fall=$&access
  let opening = line_on - pre_off
  let closing = pre_on - line_off
  * a failed measure leaves a value outside the run, which fails the gap
  let stop = 925e-9
  if (pre_off lt 0) or (line_on lt 0) or (line_off lt 0) or (pre_on lt 0)
    let gap = -1
  end
  if (pre_off gt stop) or (line_on gt stop) or (line_off gt stop) or (pre_on gt stop)
    let gap = -1
  end
  let gap = (gap + opening - abs(gap - opening)) / 2
  let gap = (gap + closing - abs(gap - closing)) / 2
  let access = access + 1
end
let gap_ns = gap * 1e9

* vref excursion over the whole run against its level before the first access
let idle = 5 * period - 5e-9
meas tran vref_idle find v(vref) at=$&idle
let excursion = vecmax(abs(v(vref) - vref_idle)) * 1e3

echo "bits_correct = $&correct"
echo "single_bits_correct = $&single"
echo "wl_pre_gap_ns = $&gap_ns"
echo "vref_excursion_mv = $&excursion"
.endc
.end
