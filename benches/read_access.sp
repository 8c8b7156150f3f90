read_access: whole macro with the logic's own sense delay line, a read of word 15 holding 0x00ff over fifteen words of 0xff00

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/read_access.inc
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/stimulus/read_access_state.inc

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

* The sense latch resolves in a few tens of picoseconds, so the time step is
* bounded through the whole run. make half-step sets step_scale to 0.5.
.param step_scale=1
.csparam step_bound={50p*step_scale}

.control
set num_threads=1
save vdda vref xm.ren_row15 xm.sae
let index = 0
while index lt 16
  set i = $&index
  save xm.sa_q{$i} xm.sa_qb{$i} xm.rbl{$i}
  let index = index + 1
end
tran 0.1n 140n 0 $&step_bound
rusage time

* the read starts at the rising edge of cycle 4, 100 ns
let supply = v(vdda)[0]
let half = supply / 2
meas tran enable when v(xm.ren_row15)=$&half rise=1 td=100n
meas tran strobe when v(xm.sae)=$&half rise=1 td=100n
meas tran reference find v(vref) at=$&strobe

* columns 0 to 7 hold 1 (q rises), 8 to 15 hold 0 (qb rises)
let access = 0
let missed = 0
let margin_one = 1
let margin_zero = 1
let index = 0
while index lt 16
  set i = $&index
  let latched = -1
  if index lt 8
    meas tran latched when v(xm.sa_q{$i})=$&half rise=1 td=100n
    meas tran bitline find v(xm.rbl{$i}) at=$&strobe
    let difference = bitline - reference
    let margin_one = (margin_one + difference - abs(margin_one - difference)) / 2
  else
    meas tran latched when v(xm.sa_qb{$i})=$&half rise=1 td=100n
    meas tran bitline find v(xm.rbl{$i}) at=$&strobe
    let difference = reference - bitline
    let margin_zero = (margin_zero + difference - abs(margin_zero - difference)) / 2
  end
  * an output that never crosses leaves no valid time
  if (latched lt enable) or (latched gt 140e-9)
    let missed = missed + 1
  end
  let delay = latched - enable
  let access = (access + delay + abs(access - delay)) / 2
  let index = index + 1
end

let access_ns = access * 1e9
let strobe_ns = (strobe - enable) * 1e9
let one_mv = -margin_one * 1e3
let zero_mv = margin_zero * 1e3
echo "t_sae_ns = $&strobe_ns"
echo "vref_minus_rbl_one_mv = $&one_mv"
echo "vref_minus_rbl_zero_mv = $&zero_mv"
echo "columns_not_latched = $&missed"
if missed eq 0
  echo "t_access_ns = $&access_ns"
else
  echo "error: a column did not latch its value, no t_access_ns"
end
.endc
.end
