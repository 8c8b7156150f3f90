leoretain datasheet
===================

leoretain is a 256-bit SRAM macro, 16 words of 16 bits, for the always-on
domain of an automotive body controller. It is built from sg13_lv devices on
IHP SG13G2 and runs from 1.08 to 1.32 V between -40 and 125 C. Each bit cell
is a LECTOR latch with a differential NMOS write port and a two-transistor
read port, and each read bitline is sensed single-ended against a reference
(vref) by a latch-type sense amplifier. In retention a footer turns off the
cells' ground, which settles where the cells' leakage meets a diode clamp,
so every off access and read device sees a negative gate-source voltage.
The logic (leoretain_ctrl) is synthesised to the kit's standard cells and
sits on its own supply, vddd.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Domain
     - Function
   * - clk
     - input
     - logic
     - Access clock, 50 MHz nominal. An access starts at the rising edge and
       occupies the high phase. The clock must stop low in retention.
   * - rst_n
     - input
     - logic
     - Reset, low active, asserted asynchronously and released through a
       two-flop synchroniser. Clears every register (dout to 0) and holds
       precharge on and the word lines, write and sense controls low. The
       footer follows ret during reset.
   * - ret
     - input
     - logic
     - Retention. An access accepted at the edge before ret rises still
       finishes. The footer then turns off once clk and the replica word
       lines are low. The first access after ret falls is taken one full
       cycle later, also when the clock was stopped.
   * - ce, we
     - input
     - logic
     - Access in this cycle; 1 writes din, 0 reads into dout.
   * - addr[3:0], din[15:0]
     - input
     - logic
     - Word address and write data, registered at the rising edge.
   * - dout[15:0]
     - output
     - logic
     - Read data, taken at the falling edge and held until the next read.
   * - vref
     - input
     - analog
     - Sense reference, nominally vdda minus 150 mV. The benches feed it
       through 1 kOhm with 1 pF to ground.
   * - vdda
     - supply
     - analog
     - Array, precharge, write drivers, sense amplifiers, word-line drivers.
   * - vddd
     - supply
     - logic
     - leoretain_ctrl, at the level of vdda.
   * - vss
     - ground
     - both
     - One ground, tied to the substrate.

Timing
------

An access is registered at the rising edge of clk. Precharge is released
first, and the selected word line rises only once pre_b has reached the far
end of the columns (pre_fb). For a read, rwl and samp rise together, so the
sense latch nodes follow rbl and vref. A line of four kit delay cells then
raises sae, the latch resolves, and the data-out register takes sa_q at the
falling edge. For a write, wwl rises with wen and one of wd and wdb. The word
line falls at the falling edge, and precharge returns only after the replica
word lines have fallen. The diagram below is drawn to the order of events,
not to scale.

.. code-block:: text

                   rising edge                          falling edge
   clk        ____/---------------------------------------\___________________________
   ce we addr ==X=== read A ==============================X===========================
   pre_b      ______/-----------------------------------------------\_________________
   pre_fb     ________/-----------------------------------------------\_______________
   ren_row A  __________/-----------------------------------\_________________________
   rwl A      ___________/------------------------------------\_______________________
   samp       __________/-----------------------------------\_________________________
   sae        ______________________/-----------------------------------\_____________
   sa_q       ============================X===== D[A] ====================X===========
   dout       ========== old ==============================X==== D[A] ================

Retention is entered by raising ret while the clock is low, or during an
access, which then finishes. The footer (foot) turns off once clk is low
and the replica word lines have fallen, and the cells' ground rises to its
settled level within about a microsecond at ff_hot. Leaving retention, foot
turns on as soon as ret falls. The rising edge after that is refused even
if ce is high, and the access is taken at the edge after it.

.. code-block:: text

   clk        _/--\__/--\_________________________________/--\__/--\__/--\__
   ce         _________________________________________/--------------------
   ret        ________/-----------------------------\_______________________
   foot       --------------\________________________/----------------------
   cells' gnd _______________/~~~ settled level ~~~~\_______________________
   access      last access finishes                    refused  taken

Results
-------

Every figure below comes from one of these runs. "CI" is ``.ci/run`` on a
clean clone of main (commit 30d5b3e) with an empty HOME on 2026-12-26, in
which each configuration is run whole by ``signoff run``; it passed in
4,690 s. ``signoff run signoff/leoretain.toml --release`` on the same commit
gave SIGNOFF OPEN with the same figures and hold_ratio as its only open item
(doc/release_run.rst). "sim" is ``signoff sim
signoff/leoretain.toml BENCH --corner CORNER`` on the same design the same
day. The source column says which netlist was simulated: "extracted array"
means the array that the sign-off extracts from the drawn layout
(capacitance only) with the periphery and the logic as schematics, and
"schematic" means the cell schematics. Model figures come from the
real-number model with parameters measured at the run's corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 24 16 12

   * - Row
     - Limit
     - Corner
     - Figure
     - Source
     - Run
   * - retention_current
     - at most 2 uA
     - ff_hot
     - 0.797 uA, met
     - extracted array
     - CI
   * - hold_ratio
     - at most 0.6
     - ff_hot
     - 1.060, not met, out of reach
     - schematic
     - CI
   * - read_access
     - at most 5 ns
     - ss_cold
     - 2.863 ns, met
     - extracted array
     - CI
   * - hold_snm, worst of 50 samples at 1.08 V
     - at least 80 mV
     - every corner
     - 165.0, 150.4, 127.5, 130.9, 207.0 mV, met
     - schematic
     - CI
   * - sa_offset, sigma of 50 samples
     - at most 15 mV
     - tt
     - 7.35 mV, met
     - schematic
     - CI
   * - supply_current
     - at most 250 uA
     - tt
     - 43.0 uA, met
     - extracted array
     - CI
   * - model_access_error
     - at most 15%
     - tt
     - 2.57%, met (model 2.113 ns, transistors 2.169 ns)
     - model against extracted array
     - CI
   * - function_typical
     - at least 512 bits
     - tt
     - 512, met
     - extracted array
     - CI
   * - function_corners
     - at least 512 bits
     - every corner
     - 512 at every corner, met
     - extracted array
     - CI
   * - logic_failures
     - at most 0
     - tt
     - 0, met
     - RTL and synthesised netlist with the model
     - CI
   * - logic_checks
     - at least 32
     - tt
     - 3752, met
     - RTL and synthesised netlist with the model
     - CI
   * - reset_unknowns
     - at most 0
     - tt
     - 0, met
     - RTL and synthesised netlist
     - CI
   * - flow_setup_slack_slow
     - at least 0 ns
     - slow Liberty
     - 0.275 ns, met
     - routed logic with parasitics
     - CI
   * - flow_hold_slack_slow
     - at least 0 ns
     - slow Liberty
     - 0.269 ns, met
     - routed logic with parasitics
     - CI
   * - flow_setup_slack_fast
     - at least 0 ns
     - fast Liberty
     - 1.075 ns, met
     - routed logic with parasitics
     - CI
   * - flow_hold_slack_fast
     - at least 0 ns
     - fast Liberty
     - 0.088 ns, met
     - routed logic with parasitics
     - CI
   * - flow_violations
     - at most 0
     -
     - 0, met
     - routed logic
     - CI
   * - footed_ground (project row)
     - at most 0.25 V
     - every corner
     - 0.084, 0.159, 0.093, 0.161, 0.079 V, met
     - extracted array
     - CI
   * - retention_readback (project row)
     - at least 96 bits
     - ff_hot
     - 96, met
     - extracted array
     - CI
   * - wl_precharge_gap (project row)
     - above 0 ns
     - every corner
     - 0.544, 0.801, 0.430, 0.629, 0.729 ns, met
     - extracted array
     - CI
   * - single_word_bits (project row)
     - at least 32 bits
     - every corner
     - 32 at every corner, met
     - extracted array
     - CI
   * - read_after_write_macro (project row)
     - at least 135 mV
     - every corner
     - 1028.8, 904.4, 1129.5, 905.5, 907.1 mV, met
     - extracted array
     - CI
   * - read_after_write, worst of 50 samples (project row)
     - at least 135 mV
     - ss_cold
     - 878.1 mV, met
     - schematic
     - CI
   * - sa_offset_mean (project row)
     - within 10 mV
     - tt
     - 0.77 mV, met
     - schematic
     - CI
   * - rbl_development (bitcell_array)
     - at most 1 ns
     - tt, ss_cold, ff_hot
     - 0.233, 0.481, 0.145 ns, met
     - extracted array
     - CI

Figures given for every corner are in the order tt, ss_cold, ff_hot,
sf_cold, fs_hot. The slow Liberty corner of the flow is 1.08 V and 125 C, the
fast one 1.32 V and -40 C, each with a 5% derate. The model itself gives a
read energy of 1.43 pJ, a write energy of 0.59 pJ and a retention
current of 0.0077 uA at tt, from the parameters that its bench measured
in the same run (doc/model.rst).

Rows not met
~~~~~~~~~~~~

hold_ratio is not met. The LECTOR cell's supply-pin hold current is 1.060
times that of a plain 6T cell of the same sizes at ff_hot (CI, schematic),
against at most 0.6. In the inverter whose output is high, the NMOS LCT is
gated at vdd and acts as a follower, so the node above the off pull-down
sits within a threshold of vdd and the pull-down keeps most of its drain
voltage. LECTOR then saves only the drain-induced barrier lowering of that
drop on sg13_lv. Three recorded attempts reached 1.033 at best
(doc/attempts/hold_ratio_1.md to _3.md). The row is recorded as out of reach
and is printed as unmet in every run.

Aims not reached
~~~~~~~~~~~~~~~~

These are the stretch rows and design aims past the limits. They gate
nothing, and each is stated here with its figure.

.. list-table::
   :header-rows: 1

   * - Aim
     - Figure
     - Corner
     - Source, run
   * - Retention current at most 0.7 uA (stretch row)
     - 0.797 uA
     - ff_hot
     - extracted array, CI
   * - Hold ratio at most 0.3 (stretch row)
     - 1.060
     - ff_hot
     - schematic, CI
   * - Hold noise margin of 150 mV
     - 127.5 mV (ff_hot), 130.9 mV (sf_cold)
     - worst of 50 samples
     - schematic, CI
   * - CI within 30 minutes
     - 4,690 s
     - 8 cores
     - CI
   * - The slowest function run within about 37 CPU-minutes
     - 3,050 s
     - the slowest corner
     - extracted array, CI

Retention current
-----------------

In retention the analog supply draws 0.797 uA at ff_hot (CI, extracted
array), under the 2 uA limit. The logic keeps its registers on vddd and
draws 7.22 uA beside it in the same run, which is not part of the analog
figure. The curve below comes from the retention bench at ff, 1.32 V, with
the temperature moved (sim, extracted array).

.. image:: retention_vs_temperature.png

.. list-table::
   :header-rows: 1

   * - Case
     - Analog (vdda)
     - Logic (vddd)
     - Run
   * - ff, 1.32 V, 27 C
     - 0.036 uA
     - 0.334 uA
     - sim
   * - ff, 1.32 V, 100 C
     - 0.365 uA
     - 3.37 uA
     - sim
   * - ff, 1.32 V, 125 C (ff_hot)
     - 0.797 uA
     - 7.22 uA
     - sim, and the same in CI
   * - fs, 1.08 V, 125 C (fs_hot)
     - 0.283 uA
     - 0.94 uA
     - sim

At 70 C the footed ground was still rising at the end of the bench's 2 us of
retention (7% drift of the current against the 5% that the bench allows),
so the bench prints no current there and the curve leaves it out. The same
holds at the tt, ss_cold and sf_cold corners, where the leakage is lower. The settled ground
at every corner comes from the footed_ground bench instead (0.161 V at most,
at sf_cold, CI).

Access time
-----------

The access time runs from the rising word-line enable at the input of the
word-line driver to the sense-amplifier output crossing half the supply,
with sae fired by the logic's own delay line. It is set by the delay line,
because the read bitline has developed well before sae at every corner
(t_development against t_sae in the access_timing bench). The curve below is
the read_access bench at tt and ss_cold with the supply moved (sim,
extracted array).

.. image:: access_vs_supply.png

.. list-table::
   :header-rows: 1

   * - Case
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - tt, 27 C
     - 2.604 ns
     - 2.169 ns
     - 1.882 ns
   * - ss, -40 C
     - 2.863 ns
     - 2.275 ns
     - 1.899 ns
   * - ff, 125 C
     -
     -
     - 1.904 ns
   * - sf, -40 C
     - 2.415 ns
     -
     -
   * - fs, 125 C
     - 2.891 ns
     -
     -
   * - ss, 125 C (a crossing, doc/crossings.rst)
     - 3.350 ns
     -
     -

All figures are from the read_access bench with its 50 ps step bound (sim,
extracted array). The longest access of any case run is 3.35 ns, at the slow
process, 1.08 V and 125 C, which no sign-off corner pairs.

Hold noise margin
-----------------

The worst hold noise margin of the 50 mismatch samples, with the cell's
ground at the 0.25 V bound of the footed ground and the bitlines
precharged, is at ff_hot. The butterfly of that sample is below (sim,
schematic, the same sample and figure as in CI).

.. image:: butterfly_worst.png

Area
----

The areas are the sign-off's CELL.area_um2 of the drawn cells in CI. A cell
on its own is checked with a tie strip beside it and one n-well rectangle
over both, and its area includes both. The tile pitch is what a cell takes
in the array.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tile pitch
     - Area as checked
   * - lector_cell
     - 6.480 x 4.775 um (30.9 um2)
     - 64.051 um2
   * - ref6t_cell
     - 5.640 x 3.545 um (20.0 um2)
     - 47.665 um2
   * - bitcell_array (256 cells, replica row, footer, clamp, ties)
     - 113.410 x 88.080 um
     - 9989.2 um2

.. image:: bitcell_array.png

The logic, leoretain_ctrl, takes 357 kit cells with 4,961 um2 of cell area
in a core of 11,583 um2 when placed and routed on its own by the stock flow
(doc/flow.rst).

Error budget
------------

The read margin is the difference between rbl and vref at the moment sae
rises, in one column. A stored level that leaves rbl high must stay above
vref by more than the sense amplifier's offset and the reference's error,
and a level that discharges rbl must pull it that far below vref. The
architecture splits the 150 mV between vdda and vref into five offset
sigmas at the 15 mV limit (75 mV), the mean offset (10 mV), 20 mV of
leakage droop on rbl, 10 mV of vref error and kickback, and 35 mV left over.
The table below fills these shares with the benches' own figures at every
corner.

For a stored 1 the read bitline stays high, and the margin is rbl minus vref
at sae. It is the small one, because vref sits only 150 mV below vdda. The
development column takes the worse of the settled read (read_access, sim,
50 ps step bound) and the read of a 1 written over a 0 in the cycle before
(access_timing, CI, the worst column). The reference column is the largest
vref excursion during sensing in the function bench (CI), which holds the
kickback of sixteen latches and the single-one and single-zero words. The
offset column is the mean plus five sigmas of sa_offset at tt (CI, 0.77 mV
and 7.35 mV), which is only run at tt, so the same figure stands at every
corner. What is left is the development less the reference and the offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled, rbl - vref
     - After a write, rbl - vref
     - Reference
     - Offset, mean + 5 sigma
     - Left
   * - tt
     - 129.7 mV
     - 124.4 mV
     - 10.1 mV
     - 37.5 mV
     - 76.8 mV
   * - ss_cold
     - 138.7 mV
     - 130.9 mV
     - 6.8 mV
     - 37.5 mV
     - 86.6 mV
   * - ff_hot
     - 120.4 mV
     - 117.0 mV
     - 21.6 mV
     - 37.5 mV
     - 57.9 mV
   * - sf_cold
     - 132.8 mV
     - 127.8 mV
     - 6.8 mV
     - 37.5 mV
     - 83.5 mV
   * - fs_hot
     - 126.1 mV
     - 124.2 mV
     - 7.6 mV
     - 37.5 mV
     - 79.1 mV
   * - budget
     - 130 mV (150 less 20 of droop)
     -
     - 10 mV
     - 85 mV (75 + 10)
     - 35 mV

At ff_hot rbl stands only 117.0 to 120.4 mV above vref at sae, against the
130 mV that the budget expects after its 20 mV of droop, and the reference
moves by 21.6 mV against 10 mV. The sense amplifier's offset is far under its share (37.5
against 85 mV), so 57.9 mV are left against the 35 mV that the budget keeps.

For a stored 0 the read bitline discharges, and the margin is vref minus rbl
at sae. The read of a 0 written over a 1 in the cycle before, the hardest
read, leaves 904.4 mV at ss_cold (access_timing, CI), and the worst of 50
mismatch samples of one column there leaves 878.1 mV (read_after_write,
CI). After the reference and the offset, at least 860 mV are left at every
corner, so the 0 side is never the one that limits the read. The settled
read of a 0 leaves 906.7 to 913.3 mV at the 1.08 V corners (read_access,
sim), and more than 1 V at tt and ff_hot, where the bench stops counting.

Design notes
------------

doc/design_review.rst keeps the faults found in the plan and the first cut,
with their fixes and tests. Design failures met on the way, each with its
cause and fix, are in doc/failures/. doc/model.rst describes the model,
doc/logic_bench.rst the logic's bench and doc/flow.rst the logic's flow.
The curves in this datasheet are written by analysis/datasheet_plots.py from
the runs of ``make datasheet-plots``.
