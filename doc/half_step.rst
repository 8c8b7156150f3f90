Runs with half the time-step bound
==================================

A sense latch decides within a few tens of picoseconds, so a read can come out
differently when ngspice takes a long step across the decision. The
whole-macro function and supply_current decks therefore give tran an explicit
step bound of 50 ps, scaled by the parameter step_scale, and hold it for the
whole run because their reads are spread over it.

``make half-step`` runs these benches once more at tt with step_scale set to
0.5 (a 25 ps bound), through ``signoff sim signoff/leoretain.toml function
supply_current --corner tt --at step_scale=0.5``. A figure that moves between
the two runs would mean that the bound is too loose for that bench.

Figures
-------

Both columns come from ``signoff sim`` at tt on the schematic, with the kit's
psp103.osdi and the logic's core in Icarus. The 50 ps column is the bench's
normal run (``signoff sim signoff/leoretain.toml BENCH --corner tt``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - 50 ps bound
     - 25 ps bound
   * - function
     - bits_correct
     - 512
     - 512
   * - function
     - single_bits_correct
     - 32
     - 32
   * - function
     - vref_excursion_mv
     - 9.6075
     - 9.6473
   * - function
     - CPU time
     - 2,401 s
     - 3,596 s
   * - supply_current
     - i_supply_ua
     - 45.3608
     - 45.3473
   * - supply_current
     - CPU time
     - 720 s
     - 1,201 s

No bit changed: both runs of function read every bit right. The two analog
figures moved by less than half a percent, vref_excursion_mv by 0.040 mV
(0.4%) and i_supply_ua by 0.013 uA (0.03%, against a row of at most 250 uA). Halving the bound cost 1.5 times the CPU time of function and 1.67
times that of supply_current. These runs were made on 2026-12-26, at tt alone.

Not yet rerun
-------------

The other benches that sense have not been run with half their bound. The
retention deck still takes ngspice's default bound from its 10 ns print step,
read_access takes its 0.1 ns print step as the bound, and sa_offset its 5 ps
print step. Each joins ``make half-step`` once its deck scales an explicit
bound by step_scale, and until then each is a row on signoff/pending.
