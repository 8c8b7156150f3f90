CPU time of the whole-macro runs
================================

With the logic as transistors, the whole macro holds about 6,400 PSP devices
(2,114 of them in the synthesised logic) and about 23,000 unknowns, because every PSP instance adds internal
nodes. One Newton iteration takes about 34 ms on one core, and 91% of that is
the evaluation of the device models, so the CPU time of a run is set by its
number of time points and iterations. Every run below is one ngspice thread on
the schematic at tt, 1.2 V, 27 C.

First timed run
---------------

The first function run (``signoff sim signoff/leoretain.toml function --corner tt``,
``tran 20p``, default SPARSE solver, trapezoidal integration) used 15.3
CPU-minutes and stopped at 130 ns of 1480 ns with "timestep too small", before
it had finished a tenth of its cycles.

Cuts
----

The function bench was cut before any other bench was written:

- ``.option klu``: the KLU solver took about half the time of the default
  solver on the whole macro (a 140 ns run at tt: operating point 73 s,
  transient 79 s, 381 time points, 2,116 Newton iterations, about 34 ms an
  iteration, 91% of it in the device models).
- A print step of 1 ns in place of 20 ps, and only the measured nodes saved
  (now dout, vdda and vref).
- A 12.5 ns clock in this bench alone (80 MHz against the 50 MHz of the
  specification), so that the 73 cycles of the program (power-up, the
  checkerboard and its inverse written and read on all 16 words, a single-one
  and a single-zero word) take 925 ns in place of 1,480 ns.
- No settle beyond the four reset cycles, which the reset synchroniser needs,
  and one idle cycle after the last read.

Runs now
--------

The function and supply_current benches now run the core of the logic in
Icarus through d_cosim, with the kit's psp103.osdi, ``set xtrtol=3`` and a
50 ps bound on the time step (doc/failures/psp103-newton-runaway.md). Every
run below is ``signoff sim signoff/leoretain.toml BENCH --corner CORNER`` on
the schematic, one ngspice thread, with up to seven runs of the project
sharing the 8 cores. The CPU time is ngspice's total analysis time.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU time
   * - function, tt
     - 925 ns, 73 cycles
     - 2,401 s (40.0 minutes)
   * - function, tt, again through ``make function``
     - 925 ns, 73 cycles
     - 2,447 s, with the same figures
   * - function, ss_cold, ff_hot, sf_cold, fs_hot
     - 925 ns, 73 cycles
     - 2,393, 2,456, 2,333 and 2,364 s
   * - supply_current, tt
     - 360 ns, 17 cycles
     - 720 s (12.0 minutes)
   * - function, tt, half the step bound (``make half-step``)
     - 925 ns, 73 cycles
     - 3,596 s (59.9 minutes)
   * - supply_current, tt, half the step bound (``make half-step``)
     - 360 ns, 17 cycles
     - 1,201 s (20.0 minutes)

The function bench sets ``minutes = 90`` in signoff/leoretain.toml, 1.5 times
the CPU time of its run with half the step bound, which leaves room for CI,
where it runs beside the other benches.
CI prints the CPU time of its own runs.

The function run sets the wall time of CI. In an earlier trial of this route at tt the 50 ps
bound cost 1.24 times the CPU time of the same run without it. The bound
stays, because a sense latch decides within one time step and R17 of the
design review showed reads that depend on the step. The next cut is a shorter
program, with fewer words of the inverse checkerboard, which the single-one
and single-zero words partly cover.

The short benches with the kit's model (``signoff sim``, schematic, one
thread each):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU time
   * - access_timing, each corner, gear, 20 ps step bound
     - 114 ns, five accesses
     - 655 to 765 s
   * - read_after_write, ss_cold, 20 ps step bound
     - 36 ns, 50 samples
     - about 32 s a sample
   * - retention, ff_hot
     - 2 x 2.2 us
     - 251 s
   * - read_access, ss_cold
     - 140 ns
     - 247 s

In the CI run of 2026-12-26 on a clean clone (the run that the datasheet
cites), on the extracted array, the benches took (ngspice's total analysis
time, as CI prints it, and for the model bench the sum over its decks):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time in all
     - Longest run
   * - function
     - 5
     - 14,788 s
     - 3,050 s (tt)
   * - access_timing
     - 5
     - 4,359 s
     - 915 s
   * - read_after_write
     - 50
     - 1,900 s
     - 46 s
   * - supply_current
     - 1
     - 959 s
     - 959 s
   * - model (block decks and one transistor access)
     - 1
     - 746 s
     - 466 s (the transistor access)
   * - read_access (50 ps bound)
     - 1
     - 624 s
     - 624 s
   * - retention (50 ps bound through each read)
     - 1
     - 473 s
     - 473 s
   * - footed_ground
     - 5
     - 413 s
     - 98 s
   * - hold_snm, sa_offset, hold_ratio
     - 250, 50, 1
     - 28, 239, 6 s
     -
   * - array_read (bitcell_array)
     - 3
     - 373 s
     - 142 s

The logic bench (Icarus, four runs) and the flow (OpenROAD on two cores)
took about 1 s and 56 s of wall time. The five planted faults of the macro
took 816 s of wall time after the rows.

CI took 4,690 s of wall time on 8 cores, against the 30 minutes that the
specification aims at and the 40 minutes of the budget. The five function
runs start together and each takes about 50 minutes of wall time, so they
set it, and the faults run after them. Part of the rise from the 3,675 s of
the run before came from other runs of ours on the same machine during the
first half hour (the crossings and the retention attempts), and part from
the bounds on read_access, retention and the model's transistor access.

The slowest function run, 3,050 CPU-seconds, is over the 37 CPU-minutes that
the budget gives it by 1.4 times, and the model bench, 746 CPU-seconds, over
its 10 CPU-minutes by 1.2 times. Both are aims and gate nothing. The
function run's time per simulated nanosecond, about 3 s, is set by the
Newton iterations at each clock edge, so a still faster clock would cut it
only in proportion to the cycles, and the bench cannot lose cycles without
losing words of the checkerboard. The next cut is fewer flip-flops switching
in the logic at each edge. CI runs the function bench in the background
while the other benches run.

A tighter time step would make the bench more exact and slower. The sense
latch decides within one time step of about 0.26 ns at the default trtol, and
a 340 ns run at fs_hot took 1.7 times the CPU time with ``.option trtol=1``
(doc/failures/sense-amp-tail-before-isolation-off.md). The bench keeps the
default. The sense amplifier now starts its tail only once the isolation is
off, so that the latch starts from the input difference alone rather than from
a race between tail and isolation; the corners have not been rerun with the
tighter step.
