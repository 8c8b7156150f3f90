Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below came with a failing case that
was worked by hand. The table keeps the case, its severity, the fix that the
design carries, the test or run that covers it and where it stands now.
Findings R1 to R10 come from the first review, S1 to S3 from a second reading
of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - ff_hot, 1.32 V, 125 C. A minimum cell leaks about 7.5 nA through its
       write access device, its read port and its latch, 1.9 uA for the
       array before any periphery.
     - high
     - Retention footer between the cells' ground and vss, off in
       retention, so that off access and read devices see a negative
       gate-source voltage. Every device that leaks in retention is sized
       from the measured off-current table.
     - ``make -C characterization`` (doc/offcurrent.rst); retention row;
       footed_ground row at every corner.
     - Fixed. Retention 0.871 uA at ff_hot against 2 uA (schematic, ``signoff sim signoff/leoretain.toml retention --corner ff_hot``). Footed ground: see S1.
   * - R2
     - ff_hot. Periphery leaks 3 to 9 times its share: sense-amplifier
       tails, word-line pull-ups and write drivers with one data device
       always on.
     - high
     - Isolation on only while samp is high in a read, head and tail
       switches, latch nodes held at vdda in idle; separate wd and wdb held
       low outside writes; stacked word-line pull-ups with long devices on
       the write line.
     - retention bench prints each block's share.
     - Fixed. Shares at ff_hot (retention bench, schematic, state 0): word-line drivers 134 nA, write drivers 15 nA, sense amplifiers 147 nA, array with precharge 576 nA.
   * - R3
     - ff_hot, the inverter whose output is high. The NMOS LCT follows, so
       the off pull-down still sees about 1.1 V. LECTOR saves only DIBL.
     - high
     - Three recorded attempts on the LCT and latch sizes, no limit eased.
     - hold_ratio row; ``make -C characterization lct`` sweep.
     - Open. Hold ratio 1.12 at ff_hot against 0.6 (schematic). Three recorded attempts, best 1.03 (doc/lct_sweep.rst); pending with its best figure.
   * - R4
     - ss_cold. The plan's model left out the sense delay line and the
       access bench fired sae itself.
     - high
     - read_access runs the whole macro with the logic's own delay line.
       The model is not built yet.
     - read_access row, vref minus rbl printed at sae.
     - Fixed for the transistors. read_access 2.76 ns at ss_cold with the logic delay line (schematic); vref minus rbl at sae is 130 mV for a 1 and 926 mV for a 0. The model is not built yet.
   * - R5
     - ff_hot. Tail on before isolation off pulls charge from vref; fifteen
       discharging columns push current into vref before sae.
     - high
     - Separate samp and sae; isolation off, then tail, then head, made
       inside sense_amp.
     - function bench writes and reads a single-one and a single-zero word
       and prints the largest vref excursion.
     - Fixed. The function bench by hand with the Newton-limited model (``owncheck/run_bench.py function CORNER``, schematic) read 32 of 32 bits of the single-one and single-zero words at every corner. The largest vref excursion was 8.5 mV at tt and 23.5 mV at ff_hot, against 6.7 to 7.3 mV at the other corners. The sign-off's own run of the bench stops on the kit's model and is a 'tool:' row on signoff/pending. Two related faults were found and fixed: a kick of the isolation devices on rbl (doc/failures/sense-amp-isolation-kick.md), and the tail turning on while the isolation still conducted, which read a word of ones as zeros at fs_hot (doc/failures/sense-amp-tail-before-isolation-off.md).
   * - R6
     - ss_cold, end of a write. Precharge returns while the word line is
       still falling and the equaliser shorts bl to blb through open access
       devices.
     - high
     - Replica row on a seventeenth word-line driver. pre_b returns only
       after the replica lines are low; word lines wait for pre_b at the
       far end.
     - function bench prints the least gap, held above zero by the
       wl_precharge_gap row.
     - Fixed. The first gap was 0.0023 to 0.117 ns across the corners; one kit delay cell on each side now keeps it at 0.423 ns (ff_hot) or more, in the function bench by hand at every corner (schematic, doc/failures/wl-precharge-gap-thin.md). The wl_precharge_gap row is a 'tool:' row on signoff/pending for the same reason as R5.
   * - R7
     - Reset leaves dout and other registers unknown; a release while clk
       is high raises a word line mid-phase.
     - high
     - Every register reset, two-flop reset synchroniser, wen, wd, wdb,
       samp and sae low in reset.
     - Reset test in Icarus (not built yet); every macro bench starts from
       reset.
     - Fixed in the logic (every register reset, two-flop synchroniser). The Icarus reset test is not built yet and is pending.
   * - R8
     - ff_hot. A symmetric latch comes out of the operating point at its
       metastable point and the hold current divides two crowbar currents.
     - high
     - Retention and hold-ratio benches set all 0 and then all 1 and fail
       when a storage node is more than 10% of vdd from its rail. Macro
       benches start from a seeded random cell state.
     - hold_ratio and retention decks.
     - Fixed. Both benches set each state and fail on a storage node off its rail; macro benches start from a seeded cell state (POWER_UP_SEED).
   * - R9
     - typical. q drives the data-out register and qb nothing, a mean
       offset of 20 to 40 mV.
     - medium
     - Identical output inverters on q and qb, a dummy kit inverter on qb
       in the macro.
     - sa_offset loads both outputs; sa_offset_mean row.
     - Fixed. Dummy kit inverter on qb in the macro; sa_offset loads both outputs and prints the mean.
   * - R10
     - One whole-macro function run estimated at 17 CPU-minutes.
     - medium
     - Timed first, then cut.
     - doc/cpu_time.rst; CI prints each bench's CPU time.
     - Open. Cut to 925 ns of simulated time, the function run takes 30 to 44 CPU-minutes at tt with the Newton-limited model, 2.5 to 3.7 times the budget; with the kit's model it stops on a too small time step (doc/cpu_time.rst, doc/failures/psp103-newton-runaway.md).
   * - S1
     - sf corner, 1.08 V, ret high for hours. Off PMOS pull-ups feed the
       footed ground and only the off footer drains it, so the ground can
       rise far past 0.25 V while every row passes.
     - high
     - A diode-connected NMOS clamp (4/0.5 um) across the footer. The footed_ground bench takes the settled ground from the operating point at every corner and releases the cells to check that they hold.
     - footed_ground bench at every corner (footed_ground row);
       retention bench readback at ff_hot (retention_readback row).
     - Held for the plan: with the footer alone the ground went to 1.18 V at ff_hot, and with a first 2/0.13 um clamp to 0.333 V at sf_cold. Fixed with the 4/0.5 um clamp: at most 0.216 V, at sf_cold, in the footed_ground bench (schematic). Readback after retention runs at ff_hot only, and the other corners are on signoff/pending.
   * - S2
     - Read a word, then raise ret. Latch nodes float and bias the 32
       output inverters on.
     - high
     - Latch nodes held at vdda by PMOS while samp and sae are low.
     - retention bench reads a word just before ret rises and takes the
       settled current.
     - Already handled by the sense amplifier (latch nodes precharged while samp and tail_on are low). The retention bench reads word 15 as ret rises and takes the settled current.
   * - S3
     - ret raised just after the clock edge that accepts the last write
       cuts that write short.
     - high
     - ret is not taken as a level by the access path. The footer opens
       from the level of ret only once clk, the access and the replica word
       lines are low; clk must stop low in retention.
     - Icarus sequence check of the logic (not built yet);
       retention bench raises ret after a read with the clock stopped low.
     - Fixed in the logic. The retention bench raises ret 1 ns after the edge that accepts a read and checks that dout holds the read word through retention (retention_readback row). The Icarus sequence check is not built yet.
