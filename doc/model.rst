Real-number model
=================

model/leoretain_model.sv models the analog side of the macro (bitcell_array,
the seventeen word-line drivers, precharge, write drivers, sense_timing and
the sixteen sense amplifiers) as one SystemVerilog module. Its ports are the
nets between leoretain_ctrl and the analog blocks in macro/leoretain.spice,
so the logic bench can put the model where the transistors are. The model
holds the array as a 16 x 16 memory, and it computes the access time, the
read and write energy and the retention current from a short list of
parameters. The model bench measures every parameter on the blocks at its own
corner and checks the access time against one transistor access of the whole
macro.

Equations
---------

We count the access from ren_row rising at the input of wl_driver to the
sense-amplifier output crossing half the supply, as the read_access bench
does. The read word line is up T_WL after ren_row, and sae comes
T_SENSE_DELAY after ren_row through the logic's delay line. The read bitline
has developed the needed swing C_RBL x DV_SENSE / I_READ after the word line,
and the latch then resolves in T_LATCH:

.. code-block:: text

   t_develop = C_RBL_FF * DV_SENSE_MV / I_READ_UA
   access    = max(T_WL_NS + t_develop, T_SENSE_DELAY_NS) + T_LATCH_NS

The access_timing bench finds the delay line five to twelve times later than
the development at every corner, so the development term only shows how much
margin the delay line leaves.

The energies are drawn from the analog supply. A read charges the read word
line and the replica read word line, and
precharge restores the read bitline of every column that read a 0. We take
half the columns as discharging, as in a checkerboard. A write charges the
write word line and its replica and restores one bitline of every column.
The measured charges add the sense amplifiers with sense_timing and each
word-line driver's own stages:

.. code-block:: text

   read_energy  = (2 C_RWL + 8 C_RBL) VDD^2 + (Q_SENSE + 2 Q_WL_DRIVE) VDD
   write_energy = (2 C_WWL + 16 C_BL) VDD^2 + 2 Q_WL_DRIVE VDD

The retention current is the sum of the block leakages in retention bias,
with the array at its settled footed ground. It is scaled from the
temperature of the leakage runs (T_LEAK_C) with a slope fitted from two
runs, given as the temperature rise for ten times the current:

.. code-block:: text

   I_sum     = I_ARRAY + 17 I_WL_DRIVER + 16 (I_WRITE_DRIVER + I_PRECHARGE + I_SENSE_AMP) + I_SENSE_TIMING
   retention = I_sum * 10^((TEMP_C - T_LEAK_C) / LEAK_DECADE_C)

Event behaviour
---------------

The word lines follow wen_row and ren_row after T_WL_NS, the replica word
lines follow rep_wen and rep_ren after the same delay, and pre_fb follows
pre_b after T_PRE_NS. A word is written while its write word line is up with
wen, taking 1 where wd is high and 0 where wdb is high. A read puts the word
on sa_q T_LATCH_NS after the later of sae and the end of the bitline
development, and sa_q returns low T_LATCH_NS after sae falls. The memory
starts as X, so a read of an unwritten word gives X. Retention (foot low)
keeps the contents, but a write or a read while foot is low gives X, and so
does a read with more than one read word line up.

Note that the kit's Verilog cells have zero delay, so in Icarus sae rises
together with ren_row and the logic's delay line takes no time. The model's
own event delays carry the event timing, and the sense delay enters only the
access-time equation. The timing of the sense delay itself is held by the
transistor benches (read_access and access_timing).

Parameters
----------

The model bench (model/run_model.py, the ``model`` bench in
signoff/leoretain.toml) writes its own small ngspice decks in the run's
folder. They use the extracted array and the other blocks' schematics at the
run's corner, and every one runs on one thread.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured on
     - How
   * - T_WL_NS
     - wl_driver of row 0 on the extracted array
     - ren_row at half supply to rwl at half supply
   * - T_SENSE_DELAY_NS
     - the logic's read path as kit transistors
     - ren_row to sae, both at half supply
   * - T_LATCH_NS
     - sense_timing with sixteen sense_amp
     - sae to the last sa_q or sa_qb at half supply, rbl held at vdd or 285 mV below it
   * - T_PRE_NS
     - pre_b's buffer on sixteen precharge gates
     - pre_b from 10% to 90% of the supply
   * - C_RBL_FF, C_BL_FF, C_RWL_FF, C_WWL_FF
     - extracted array with column 0's precharge, write driver and sense amplifier
     - charge of a 1 ns ramp on the line over its swing
   * - I_READ_UA
     - one lector_cell holding 0
     - rbl current with rwl up and rbl held half way through the swing
   * - Q_SENSE_FC, Q_WL_DRIVE_FC
     - the read-path deck
     - supply charge over one read, less C_RWL x VDD for the driver
   * - I_ARRAY_NA
     - extracted array, footer off, all 0 and all 1
     - supply current where the swept footed ground carries no current, the worse state
   * - I_WL_DRIVER_NA and the other periphery shares
     - one block of each kind in retention bias on its own supply
     - operating point
   * - LEAK_DECADE_C
     - the same leakage decks 20 C above the run's temperature
     - from the two sums

The read-path deck traces the sense delay line from read_go to sae in
build/logic/leoretain_ctrl.spice, so a change in the logic's delay line
reaches T_SENSE_DELAY_NS without an edit of the bench. DV_SENSE_MV is the
285 mV that a 0 must pull rbl below vdda at sae (150 mV of reference offset
and 135 mV of margin).

The array's footed ground is found from a DC sweep, because the array's
operating point with the footer off does not converge. The high node of every
cell is tied to vdda, and the replica row's cells are tied as well. Left
free, they found a DC solution at 27 C at their metastable point that drew
17.5 uA (doc/failures/model-replica-metastable.md).

After the block runs, the bench writes an Icarus top with the measured
parameters, writes and reads one word through the model, and reads its
figures. Last, it runs the read_access deck once on the whole macro with the
logic as transistors and the extracted array, and prints the model's access
error against it. That run keeps the deck's own 50 ps step bound, while the
read-path deck bounds the step at 10 ps because the latch resolves in tens of
picoseconds. Both bounds scale with step_scale, so ``make half-step`` can run
the bench with half of each (doc/half_step.rst).

A longer delay line
-------------------

Because the sense delay is traced in the logic's netlist, the model follows a
change of the delay line. With the planted fault tests/faults/sense_delay_long.patch
(ten delay cells in place of four) the model bench at tt gave 4.170 ns for
the model against 4.426 ns for the transistors, an error of 5.78%, so the
model_access_error row cannot catch that fault. The read_access row does: at
ss_cold the same patch gave 5.614 ns against its 5 ns limit, where eight
cells still gave 4.716 ns (both from signoff sim of read_access at ss_cold on
the extracted array).

Results at tt
-------------

These figures come from the model bench in the CI run of 2026-12-26
(``signoff run`` inside ``.ci/run`` on a clean clone, 1.2 V, 27 C). The array is the extracted layout, the other blocks are
schematics, and the energy and retention figures are the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - T_WL_NS
     - 0.353 ns
     - wl_driver schematic, extracted array
   * - T_SENSE_DELAY_NS
     - 1.419 ns
     - logic netlist as transistors
   * - T_LATCH_NS
     - 0.694 ns
     - schematic
   * - C_RBL_FF, I_READ_UA, development
     - 24.1 fF, 59.8 uA, 0.115 ns
     - extracted array, schematic cell
   * - model_access_ns
     - 2.113 ns
     - model
   * - transistor_access_ns
     - 2.169 ns
     - whole macro, extracted array
   * - access_error_pct
     - 2.57 %
     - model against extracted array (limit 15%)
   * - read_energy_pj
     - 1.426 pJ
     - model
   * - write_energy_pj
     - 0.588 pJ
     - model
   * - model_retention_ua
     - 0.0077 uA
     - model, array at its settled 0.084 V

The model is early by 56 ps. Most of it is the sense delay (1.419 against
1.461 ns in the whole macro), which the read-path deck measures with ideal
inputs and a quiet supply. Before the read_access deck bounded its step at
50 ps, the transistor access was 2.223 ns and the error 4.96%.

The bench took about 746 CPU-seconds at tt in CI: 466 s for the transistor
access with its 50 ps bound, 181 s for the read-path deck, 54 s for the
array's leakage sweeps and 42 s for the capacitance ramps. That is over the
10 CPU-minutes that the budget gives the model, logic and flow benches
together, an aim that gates nothing (doc/cpu_time.rst).
