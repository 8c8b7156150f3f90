Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below came with a failing case that
was worked by hand. The table keeps the case, its severity, the fix that the
design carries, the test or run that covers it and where it stands now.
Findings R1 to R10 come from the first review, S1 to S3 from a second reading
of the plan and the specification, R11 to R19 from a review of the first cut,
and R20 to R24 from a review of the changed plan. Figures of the first cut
that later changes moved are given as they stand now, with their run.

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
     - Fixed. Retention 0.797 uA at ff_hot against 2 uA (extracted array,
       CI).
       Footed ground: see S1.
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
     - Open, out of reach. Hold ratio 1.060 at ff_hot against 0.6 (CI,
       schematic, with the 0.3/0.5 um PMOS LECTOR devices). Three recorded
       attempts, best 1.033 (doc/attempts/hold_ratio_1.md to _3.md); pending
       with its best figure.
   * - R4
     - ss_cold. The plan's model left out the sense delay line and the
       access bench fired sae itself.
     - high
     - read_access runs the whole macro with the logic's own delay line.
       The model takes access as the word line plus the later of the
       delay line and the development, plus the latch, with the delay line
       traced in the logic's netlist and simulated at the model's corner.
     - read_access row, vref minus rbl printed at sae.
     - Fixed for the transistors. read_access 2.932 ns at ss_cold on the
       extracted array with the logic's delay line and the shared
       sense_timing (CI). On the schematic array the same bench gave
       3.095 ns, with vref minus rbl at sae 126.4 mV for a 1 and 916.8 mV
       for a 0 (``signoff sim signoff/leoretain.toml read_access --corner
       ss_cold``). The model's access time lies 4.92% from one
       transistor access on the extracted array at tt
       (model_access_error, ``signoff sim signoff/leoretain.toml model
       --corner tt``, doc/model.rst).
   * - R5
     - ff_hot. Tail on before isolation off pulls charge from vref; fifteen
       discharging columns push current into vref before sae.
     - high
     - Separate samp and sae; isolation off, then tail, then head, made
       inside sense_amp.
     - function bench writes and reads a single-one and a single-zero word
       and prints the largest vref excursion.
     - Fixed. The function bench (extracted array, kit's model, CI) read
       32 of 32 bits of the single-one and single-zero words at every
       corner. The largest vref excursion was 10.1 mV at tt, 6.8 mV at
       ss_cold, 21.6 mV at ff_hot, 6.8 mV at sf_cold and 7.6 mV at fs_hot. Two related faults
       were found and fixed on the way: a kick of the isolation devices on
       rbl (doc/failures/sense-amp-isolation-kick.md), and the tail turning
       on while the isolation still conducted, which read a word of ones as
       zeros at fs_hot (doc/failures/sense-amp-tail-before-isolation-off.md).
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
     - Fixed. The first gap was 0.0023 to 0.117 ns across the corners
       (doc/failures/wl-precharge-gap-thin.md); one kit delay cell on each
       side now keeps it at 0.544 ns (tt), 0.801 ns (ss_cold), 0.430 ns
       (ff_hot), 0.629 ns (sf_cold) and 0.729 ns (fs_hot) in the
       access_timing bench, which now carries the wl_precharge_gap row
       (extracted array, CI).
   * - R7
     - Reset leaves dout and other registers unknown; a release while clk
       is high raises a word line mid-phase.
     - high
     - Every register reset, two-flop reset synchroniser, wen, wd, wdb,
       samp and sae low in reset.
     - Reset test in Icarus, with releases at seven points of the cycle,
       one in the middle of clock high (reset_unknowns row); every macro
       bench starts from reset.
     - Fixed in the logic (every register reset, two-flop synchroniser).
       The reset test finds 0 unknown output bits on the RTL and on the
       synthesised netlist (``signoff sim signoff/leoretain.toml logic
       --corner tt``, doc/logic_bench.rst), and the planted fault
       dout_without_reset gives 224.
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
     - Open, over its budget. Cut to 925 ns of simulated time and with the
       logic's core in Icarus, the function run takes 2,792 to 3,050 CPU-seconds
       a corner on the extracted array in CI, against the 30 to 37
       CPU-minutes that the budget gives it (doc/cpu_time.rst). The budget
       is an aim and gates nothing; the datasheet states it with the aims
       not reached.
   * - R11
     - ss_cold. A 0 written over a 1 and read in the next cycle left rbl
       only 30 mV under vref at sae. The write leaves qb near vdd minus a
       threshold, and the PMOS LCT restores it in subthreshold.
     - high
     - PMOS LCT of 0.3/0.5 um in place of 0.15/0.13 um. Its long channel
       has the lower threshold, so it restores the node within the cycle
       (doc/failures/read-after-write-restore.md).
     - access_timing at every corner (read_after_write_macro row);
       read_after_write with 50 samples at ss_cold (read_after_write row).
     - Fixed. access_timing keeps 1028.8 (tt), 904.4 (ss_cold), 1129.5
       (ff_hot), 905.5 (sf_cold) and 907.1 mV (fs_hot) on the extracted
       array, and the worst of 50 samples in read_after_write keeps 878.1 mV
       (schematic), both in CI. The cost in hold
       current, hold margin and retention is in doc/read_after_write.rst.
   * - R12
     - The sense delay line is fixed and does not track the read current.
       sae came 5.6 times later than a settled cell needed at ss_cold and 9
       times later at fs_hot.
     - medium
     - The delay line stays. With the restore fixed the margin no longer
       depends on a late sae, and every corner keeps its development well
       inside the delay. The replica read column was not needed.
     - access_timing prints t_sae_ns, t_development_ns and
       sae_over_development at every corner.
     - Measured. sae over the settled development time is 7.89 (tt), 5.19
       (ss_cold), 11.85 (ff_hot), 5.57 (sf_cold) and 8.40 (fs_hot)
       (access_timing, schematic).
   * - R13
     - tt. Whole-macro transients with the logic as transistors stop on
       "timestep too small" with the kit's PSP103.
     - high
     - The long benches co-simulate the logic in Icarus, with the kit's
       timing cells and input gates as transistors. The short benches keep
       the logic as transistors and use gear integration.
     - function_typical and function_corners under signoff run with the
       kit's model.
     - Fixed. function at every corner and supply_current at tt run to the
       end under ``signoff sim`` with the kit's psp103.osdi, the logic's core
       in Icarus through d_cosim (doc/failures/psp103-newton-runaway.md).
       access_timing, with the logic as transistors and gear, finished at
       every corner.
   * - R14
     - The footed_ground figure came from ngspice's transient fallback after
       the operating point failed (0.216 V at sf_cold, against 0.160 V from
       a DC sweep).
     - medium
     - The bench sweeps the cells' ground with a source and takes the level
       where that source carries no current, with each cell's high node tied
       to vdda (doc/failures/footed-ground-transient-fallback.md).
     - footed_ground row at every corner; sf, 1.08 V, 125 C outside CI
       (doc/crossings.rst).
     - Fixed. Worse of all 0 and all 1: 0.085 V (tt), 0.160 V (ss_cold),
       0.093 V (ff_hot), 0.162 V (sf_cold) and 0.079 V (fs_hot), and
       0.087 V at sf, 1.08 V, 125 C (footed_ground bench, schematic, no
       transient fallback in any log). At ff_hot the retention transient
       settles at the same 0.093 V.
   * - R15
     - ff_hot, idle. Each sense amplifier carried its own enable sequence,
       23 of its 39 devices and 118 nA of leakage over sixteen columns.
     - medium
     - One sense_timing block drives the isolation, latch precharge, tail
       and head lines and the output header of all sixteen columns.
       sense_amp keeps 15 devices per column.
     - retention shares; sa_offset and access_timing with the shared lines.
     - Fixed. At ff_hot in retention the sixteen sense amplifiers draw
       39.0 nA and sense_timing 36.3 nA, against 147 nA for the first cut's
       sense amplifiers. sa_offset over 50 samples at tt has a sigma of
       7.35 mV and a mean of 0.77 mV. read_access at ss_cold went from
       2.900 to 3.095 ns (all schematic).
   * - R16
     - ret rises and falls with the clock stopped, and the guard register,
       sampled only on rising edges, lets the first access in at once.
     - medium
     - Set the guard asynchronously from ret and release it on the clock.
     - Icarus sequences of ret with the clock stopped.
     - Fixed in the logic (doc/failures/ret-guard-clock-stopped.md). The
       logic bench's guard sequence (ret with the clock stopped, an access
       at the first edge after ret falls refused, the next one taken)
       passes on the RTL and the synthesised netlist, and the planted fault
       ret_guard_clock_edge fails it (doc/logic_bench.rst).
   * - R17
     - tt and ss at 125 C. With a 10 ns step bound the retention bench's
       latch decided within one step, against the input difference.
     - high
     - Every bench that senses bounds the step during sensing.
     - Each sensing bench once more with half its bound, outside CI.
     - Fixed. access_timing and read_after_write bound the step at 20 ps
       over the whole run. With 10 ps at ss_cold, access_timing gave
       915.75 against 915.85 mV, a gap of 0.973 against 0.975 ns and 48 of
       48 bits, and read_after_write (nominal cell) 909.85 against
       909.89 mV, and sa_offset at tt (nominal) -0.699 mV with 5 and 10 ps
       (schematic, outside CI). function, supply_current and read_access
       hold a 50 ps bound over the whole run, and ``make half-step`` ran
       function and supply_current at tt with 25 ps: every bit the same,
       vref excursion 9.61 against 9.65 mV and supply current 45.36 against
       45.35 uA (schematic, before the PMOS LECTOR change). read_access at
       ss_cold gave 2.8625 ns with 50 ps and 2.8374 ns with 25 ps, every
       column latched (extracted array). The retention bench bounds the
       step at 50 ps from 2 to 6 ns after each of its three reads with the
       corners of a guard pulse, and gave 96 bits and 0.797258 uA with
       50 ps and 96 bits and 0.797257 uA with 25 ps at ff_hot (extracted
       array). All in doc/half_step.rst.
   * - R18
     - ff_hot, ret high. The logic supply drew 6.09 uA beside 0.859 uA on
       vdda, and no figure showed it.
     - low
     - The retention bench prints the logic supply's settled current.
     - retention prints i_logic_retention_ua.
     - Fixed. i_logic_retention_ua is 6.24 uA at ff_hot beside 0.799 uA on
       vdda (retention bench, schematic).
   * - R19
     - ff_hot. The hold ratio of 0.6 is out of reach for LECTOR on sg13_lv,
       because the stack saves only the DIBL of the off pull-down.
     - high
     - None within the specification's topology. The row stays printed as
       unmet with three recorded attempts.
     - hold_ratio row with its out_of_reach records.
     - Out of reach. The longer PMOS LCT of R11 moved the ratio to 1.060 at
       ff_hot (hold_ratio bench, schematic), still over 0.6. Pending with its
       best figure.
   * - R20
     - ss_cold, read after write under mismatch. The worst of 50 samples
       can lose several times its read current.
     - high
     - The restore path is sized against the worst sample (R11). Two
       attempts are recorded in doc/attempts/read_after_write_1.md and
       _2.md.
     - read_after_write, 50 samples at ss_cold, project row at 135 mV.
     - Fixed. The worst of 50 samples keeps 878.1 mV (sample 22), where the
       first attempt left 17.6 mV (schematic).
   * - R21
     - A whole-macro read-after-write bench with transistor logic is long
       and can stop on a too small time step.
     - high
     - access_timing presets the old words with .ic, clocks the reset
       synchroniser at 4 ns, and needs five accesses (114 ns) with gear.
       The mismatch samples run on the one-column deck.
     - access_timing finishes at every corner under signoff.
     - Fixed. access_timing finished at every corner under ``signoff sim``
       with the kit's model, in 655 to 765 CPU-seconds a corner (schematic).
   * - R22
     - ff_hot. The array's retention share was set below what the cells
       measure, and sense_timing had no line.
     - medium
     - The retention bench prints the share of sense_timing beside those
       of the other blocks, and the array's share is what remains.
     - retention shares.
     - Fixed in the bench. At ff_hot, state 0: word-line drivers 133.6 nA,
       write drivers 14.6 nA, sense amplifiers 39.0 nA, sense_timing
       36.3 nA, array with precharge 575.6 nA, 0.799 uA in all (retention
       bench, schematic). The array is still over its 0.45 uA share, and
       the stretch row (0.7 uA) is missed.
   * - R23
     - CI takes about 40 minutes against the 30 aimed at.
     - medium
     - Each run is cut where it can be. The function run stays one deck.
     - CI prints its wall time and each run's CPU time.
     - Open, over the aim. The CI run on a clean clone took 4,690 s of
       wall time on 8 cores. The five function runs (2,792 to 3,050
       CPU-seconds each) set it (doc/cpu_time.rst). The 30 minutes are an
       aim of the specification and gate nothing; the datasheet states it
       with the aims not reached.
   * - R24
     - ret high, clock stopped, a reset at key-off. The footer stays on,
       and the macro draws about 2.3 uA at ff_hot.
     - medium
     - The footer follows ret during reset.
     - Icarus sequence of a reset in retention with the clock stopped.
     - Fixed in the logic (doc/failures/footer-reset-in-retention.md). The
       logic bench's sequence of a reset pulse in retention with the clock
       stopped checks that foot stays low until ret falls, and passes on
       the RTL and the synthesised netlist (doc/logic_bench.rst).
   * - S1
     - sf corner, 1.08 V, ret high for hours. Off PMOS pull-ups feed the
       footed ground and only the off footer drains it, so the ground can
       rise far past 0.25 V while every row passes.
     - high
     - A diode-connected NMOS clamp (4/0.5 um) across the footer. The
       footed_ground bench takes the settled ground at every corner and
       checks that every cell holds its state there.
     - footed_ground bench at every corner (footed_ground row);
       retention bench readback at ff_hot (retention_readback row).
     - Fixed with the 4/0.5 um clamp (with the footer alone the ground went
       to 1.18 V at ff_hot). The footed_ground bench now takes the level from
       a DC sweep (R14): on the extracted array in CI 0.084 V (tt), 0.159 V
       (ss_cold), 0.093 V (ff_hot), 0.161 V (sf_cold) and 0.079 V (fs_hot),
       and 0.087 V at sf, 1.08 V, 125 C (schematic, doc/crossings.rst).
       Readback after retention is judged at ff_hot (96 of 96 bits on the
       extracted array, CI). Outside CI it read 96 of 96 at tt, sf_cold and
       fs_hot too, and at ss_cold the run stopped on a too small time step
       before its last read, so the other corners stay on signoff/pending
       (retention_readback_corners).
   * - S2
     - Read a word, then raise ret. Latch nodes float and bias the 32
       output inverters on.
     - high
     - Latch nodes held at vdda by PMOS while samp and sae are low.
     - retention bench reads a word just before ret rises and takes the
       settled current.
     - Already handled. sense_timing holds pre_b_latch low while samp and
       sae are low, so the precharge PMOS of every latch node conducts. The
       retention bench reads word 15 as ret rises and checks every latch
       node against vdda: the lowest was 1.320 V at ff_hot (``signoff sim
       signoff/leoretain.toml retention --corner ff_hot``, schematic).
   * - S3
     - ret raised just after the clock edge that accepts the last write
       cuts that write short.
     - high
     - ret is not taken as a level by the access path. The footer opens
       from the level of ret only once clk, the access and the replica word
       lines are low; clk must stop low in retention.
     - Icarus sequence check of the logic (ret raised right after a write
       and in the high phase); retention bench raises ret after a read with
       the clock stopped low.
     - Fixed in the logic. The retention bench raises ret 1 ns after the
       edge that accepts a read and checks that dout holds the read word
       through retention (retention_readback row). The logic bench raises
       ret right after a write and reads the word back after retention
       (doc/logic_bench.rst).
