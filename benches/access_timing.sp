access_timing: whole macro writes each value over its inverse and reads it in the next cycle, then reads a settled word

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/access_timing.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/read_access_state.inc

* Gear integration, because the trapezoidal method stopped whole-macro
* transients with the logic as transistors on a too small time step.
.option klu method=gear

.control
set num_threads=1
save vdda vref xm.pre_b xm.sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xm.rbl0 xm.rbl1 xm.rbl2 xm.rbl3 xm.rbl4 xm.rbl5 xm.rbl6 xm.rbl7
+ xm.rbl8 xm.rbl9 xm.rbl10 xm.rbl11 xm.rbl12 xm.rbl13 xm.rbl14 xm.rbl15
+ xm.wwl0 xm.wwl1 xm.wwl2 xm.wwl3 xm.wwl4 xm.wwl5 xm.wwl6 xm.wwl7
+ xm.wwl8 xm.wwl9 xm.wwl10 xm.wwl11 xm.wwl12 xm.wwl13 xm.wwl14 xm.wwl15
+ xm.rwl0 xm.rwl1 xm.rwl2 xm.rwl3 xm.rwl4 xm.rwl5 xm.rwl6 xm.rwl7
+ xm.rwl8 xm.rwl9 xm.rwl10 xm.rwl11 xm.rwl12 xm.rwl13 xm.rwl14 xm.rwl15

* The latches resolve in a few tens of ps, so the step stays under 20 ps
* through the whole run.
tran 0.1n 114n 0 20p
rusage time

let supply = v(vdda)[0]
let half = supply / 2
let stop = 114e-9

* Accesses start at 20, 40, 60, 80 and 100 ns: word 15 written 0xff00 over
* 0x00ff and read, written 0x00ff and read, then word 14 (0xff00, settled) read.
* Columns 0 to 7 read a 0 just written in the first read, 8 to 15 in the second.
let read_zero = 10
let read_one = 10
let correct = 0
let timed = 1
let read = 1
while read le 3
  if read lt 3
    let t_rwl = -1
    meas tran t_rwl when v(xm.rwl15)=$&half rise=$&read
  else
    let t_rwl = -1
    meas tran t_rwl when v(xm.rwl14)=$&half rise=1
  end
  let t_sae = -1
  meas tran t_sae when v(xm.sae)=$&half rise=$&read
  let start = 40e-9 * read
  if read eq 3
    let start = 100e-9
  end
  if (t_rwl lt start) or (t_rwl gt start + 10e-9) or (t_sae lt t_rwl) or (t_sae gt start + 10e-9)
    let timed = 0
  end
  meas tran reference find v(vref) at=$&t_sae

  * dout 1 ns before the next rising edge, or before the end of the run
  let sample = start + 19e-9
  if read eq 3
    let sample = stop - 1e-9
  end

  let column = 0
  while column lt 16
    set c = $&column
    meas tran bitline find v(xm.rbl{$c}) at=$&t_sae
    if read eq 1
      let zero = column lt 8
    else
      let zero = column ge 8
    end
    if read eq 3
      let zero = column lt 8
    end
    if zero
      let margin = reference - bitline
      if read lt 3
        let read_zero = (read_zero + margin - abs(read_zero - margin)) / 2
      end
    else
      let margin = bitline - reference
      if read lt 3
        let read_one = (read_one + margin - abs(read_one - margin)) / 2
      end
    end
    let level = -1
    meas tran level find v(dout{$c}) at=$&sample
    * a failed measure leaves a value outside the rails, which counts as wrong
    let valid = (level gt -0.2) and (level lt supply + 0.2)
    if valid and ((level gt half) eq (1 - zero))
      let correct = correct + 1
    end
    let column = column + 1
  end

  * settled read: sae against the slowest column's 285 mV drop
  if read eq 3
    let developed = 0
    let drop = supply - 0.285
    let column = 0
    while column lt 8
      set c = $&column
      let t_drop = -1
      meas tran t_drop when v(xm.rbl{$c})=$&drop fall=1 td=$&start
      if (t_drop lt t_rwl) or (t_drop gt start + 10e-9)
        let timed = 0
      end
      let developed = (developed + t_drop + abs(developed - t_drop)) / 2
      let column = column + 1
    end
    let t_sae_ns = (t_sae - t_rwl) * 1e9
    let t_development_ns = (developed - t_rwl) * 1e9
  end
  let read = read + 1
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
while access le 5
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

let zero_mv = read_zero * 1e3
let one_mv = read_one * 1e3
echo "access_bits_correct = $&correct"
echo "wl_pre_gap_ns = $&gap_ns"
if timed
  let ratio = t_sae_ns / t_development_ns
  echo "t_sae_ns = $&t_sae_ns"
  echo "t_development_ns = $&t_development_ns"
  echo "sae_over_development = $&ratio"
  echo "read_after_write_one_mv = $&one_mv"
  echo "read_after_write_mv = $&zero_mv"
else
  echo "error: a word line, sae or a read bitline did not switch in its cycle, no read_after_write_mv"
end
.endc
.end
