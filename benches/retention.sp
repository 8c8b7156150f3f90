retention: whole macro holds all 0, then all 1, with ret high and the clock stopped low, then reads two words back

.include $ROOT/build/logic/leoretain_ctrl.spice
.include $ROOT/macro/leoretain.spice
.include $ROOT/benches/stimulus/retention.inc
.include $ROOT/benches/macro_harness.inc

* every array cell starts holding the value of stored
.param stored=0
.include $ROOT/benches/stimulus/retention_state.inc

* One block of each kind in its retention bias on a supply of its own, for the
* shares, and sixteen sense amplifiers on one sense_timing. The array's share
* is what is left of the macro's current.
vshare_wl share_wl 0 {vdd}
xshare_wl share_low share_low share_wwl share_rwl share_wl 0 wl_driver
vshare_wd share_wd 0 {vdd}
xshare_wd share_low share_low share_low share_wd share_wd 0 write_driver
vshare_timing share_timing 0 {vdd}
xshare_timing share_low share_low share_iso_b share_pre_b_latch share_tail_on share_head_b share_vdd_out share_timing 0 sense_timing
vshare_sa share_sa 0 {vdd}
.subckt share_column iso_b pre_b_latch tail_on head_b vref vdd_out vdd vbench
xamp iso_b pre_b_latch tail_on head_b vdd vref q qb vdd_out vdd 0 sense_amp
xload_q q_load q vbench 0 sg13g2_inv_1
xload_qb qb_load qb vbench 0 sg13g2_inv_1
.ends
xshare_sa0 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa1 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa2 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa3 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa4 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa5 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa6 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa7 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa8 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa9 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa10 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa11 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa12 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa13 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa14 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
xshare_sa15 share_iso_b share_pre_b_latch share_tail_on share_head_b vref share_vdd_out share_sa vbench share_column
vshare_low share_low_n 0 {vdd}
xshare_low share_low share_low_n vbench 0 sg13g2_inv_1

* KLU solves the whole macro about twice as fast as the default sparse solver
.option klu

* The sense latch decides within a few tens of picoseconds, far inside the
* 10 ns print step. Every corner of these pulses is a breakpoint, so the time
* step stays under step_bound from 2 to 6 ns after each of the three accepted
* reads (100, 2140 and 2160 ns in stimulus/retention.inc), which holds sae's
* rise and the latch's decision at every corner, and the sleep between keeps
* its long steps. make half-step sets step_scale to 0.5.
.param step_scale=1
.param step_bound={50p*step_scale}
.param guard_pulses={ceil(4n/(4*step_bound))}
vguard_sleep_read guard_sleep_read 0 pulse(0 1 102n {step_bound} {step_bound} {step_bound} {4*step_bound} {guard_pulses})
vguard_wake_read guard_wake_read 0 pulse(0 1 2142n {step_bound} {step_bound} {step_bound} {4*step_bound} {guard_pulses})
vguard_last_read guard_last_read 0 pulse(0 1 2162n {step_bound} {step_bound} {step_bound} {4*step_bound} {guard_pulses})
rguard_sleep_read guard_sleep_read 0 1meg
rguard_wake_read guard_wake_read 0 1meg
rguard_last_read guard_last_read 0 1meg

.control
set num_threads=1

* storage nodes of every cell, named as in the extracted array
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set r = $&row
    set c = $&column
    save xm.xarray.xcell_{$r}_{$c}_q xm.xarray.xcell_{$r}_{$c}_qb
    let column = column + 1
  end
  let row = row + 1
end

* supplies, and the read-back outputs
save vdda#branch vddd#branch vdda xm.xarray.vgnd vshare_wl#branch vshare_wd#branch vshare_sa#branch vshare_timing#branch

* latch nodes of every sense amplifier, held at vdda by their precharge
let column = 0
while column lt 16
  set c = $&column
  save xm.xsa_{$c}.latch_rbl xm.xsa_{$c}.latch_ref
  let column = column + 1
end
let index = 0
while index lt 16
  set i = $&index
  save dout{$i}
  let index = index + 1
end

* A read of word 15 is accepted at 100 ns and ret rises 1 ns later; that read
* must still finish, so dout holds word 15 through the sleep. ret is high from
* 101 ns to 2.11 us. The current is the mean over 1.6 to 2.1 us, and the mean
* over the 0.5 us before must agree within 5%.
let start = 1.6e-6
let stop = 2.1e-6
let early = 1.1e-6
let worst_total = 0
let worst_logic = 0
let worst_ground = 0
let latch_low = 10
let correct = 0
let railed = 1
let settled = 1
let state = 0
while state lt 2
  alterparam stored = $&state
  reset
  tran 10n 2200n
  let supply = v(vdda)[0]

  meas tran total avg vdda#branch from=$&start to=$&stop
  meas tran total_early avg vdda#branch from=$&early to=$&start
  meas tran ground avg v(xm.xarray.vgnd) from=$&start to=$&stop
  let total = -total
  let drift = abs(-total_early / total - 1)
  if drift gt 0.05
    let settled = 0
  end

  * logic supply, settled alike
  meas tran logic avg vddd#branch from=$&start to=$&stop
  meas tran logic_early avg vddd#branch from=$&early to=$&start
  let logic = -logic
  let logic_drift = abs(-logic_early / logic - 1)
  if logic_drift gt 0.05
    let settled = 0
  end

  * 17 word-line drivers, 16 write drivers, 16 sense amplifiers and their sense_timing
  meas tran one_wl avg vshare_wl#branch from=$&start to=$&stop
  meas tran one_wd avg vshare_wd#branch from=$&start to=$&stop
  meas tran all_sa avg vshare_sa#branch from=$&start to=$&stop
  meas tran timing avg vshare_timing#branch from=$&start to=$&stop
  let wl = -17 * one_wl
  let wd = -16 * one_wd
  let sa = -all_sa
  let timing = -timing
  let rest = total - wl - wd - sa - timing

  * sense latch nodes within 10% of vdd of vdda
  let column = 0
  while column lt 16
    set c = $&column
    meas tran node_rbl find v(xm.xsa_{$c}.latch_rbl) at=$&stop
    meas tran node_ref find v(xm.xsa_{$c}.latch_ref) at=$&stop
    let latch_low = (latch_low + node_rbl - abs(latch_low - node_rbl)) / 2
    let latch_low = (latch_low + node_ref - abs(latch_low - node_ref)) / 2
    let column = column + 1
  end

  * every storage node within 10% of vdd of its own rail, vgnd or vdda
  let band = 0.1 * supply
  if latch_low lt supply - band
    let railed = 0
  end
  let row = 0
  while row lt 16
    let column = 0
    while column lt 16
      set r = $&row
      set c = $&column
      meas tran node_q find v(xm.xarray.xcell_{$r}_{$c}_q) at=$&stop
      meas tran node_qb find v(xm.xarray.xcell_{$r}_{$c}_qb) at=$&stop
      if state eq 0
        let low = node_q
        let high = node_qb
      else
        let low = node_qb
        let high = node_q
      end
      if (abs(low - ground) gt band) or (high lt supply - band)
        let railed = 0
      end
      let column = column + 1
    end
    let row = row + 1
  end

  * dout during the sleep, then words 0 and 15 read back after the wake in
  * cycles 106 and 107, dout taken 1 ns before the next edge
  let read = 0
  while read lt 3
    if read eq 0
      let when = stop
    else
      let when = (107 + read) * 20e-9 - 1e-9
    end
    let bit = 0
    while bit lt 16
      let level = -1
      meas tran level find v(dout$&bit) at=$&when
      * a failed measure leaves a value outside the rails, which counts as wrong
      let valid = (level gt -0.2) and (level lt supply + 0.2)
      if valid and ((level gt supply / 2) eq state)
        let correct = correct + 1
      end
      let bit = bit + 1
    end
    let read = read + 1
  end

  let ua = total * 1e6
  set s = $&state
  echo "state $s: total $&ua uA, vgnd $&ground V"
  let na_wl = wl * 1e9
  let na_wd = wd * 1e9
  let na_sa = sa * 1e9
  let na_rest = rest * 1e9
  echo "i_wl_driver_{$s}_na = $&na_wl"
  echo "i_write_driver_{$s}_na = $&na_wd"
  let na_timing = timing * 1e9
  let ua_logic = logic * 1e6
  echo "i_sense_amp_{$s}_na = $&na_sa"
  echo "i_sense_timing_{$s}_na = $&na_timing"
  echo "i_logic_{$s}_ua = $&ua_logic"
  echo "i_array_precharge_{$s}_na = $&na_rest"
  echo "settle_drift_{$s} = $&drift"
  echo "logic_settle_drift_{$s} = $&logic_drift"
  let worst_total = (worst_total + total + abs(worst_total - total)) / 2
  let worst_logic = (worst_logic + logic + abs(worst_logic - logic)) / 2
  let worst_ground = (worst_ground + ground + abs(worst_ground - ground)) / 2
  let state = state + 1
end

rusage time
let worst_ua = worst_total * 1e6
let logic_ua = worst_logic * 1e6
echo "vgnd_v = $&worst_ground"
echo "sa_latch_low_v = $&latch_low"
echo "retention_bits_correct = $&correct"
if railed and settled
  echo "i_retention_ua = $&worst_ua"
  echo "i_logic_retention_ua = $&logic_ua"
else
  echo "error: a storage or sense latch node is more than 10% of vdd from its rail, or a current has not settled; no i_retention_ua"
end
.endc
.end
