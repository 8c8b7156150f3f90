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

The function and supply_current runs above were made on the schematic array
before the PMOS LECTOR devices became 0.3/0.5 um. They have not been repeated
since.

Short benches
-------------

The short sensing benches were run once with half their bound by hand, at
ss_cold or tt (``signoff sim`` with the bound edited in a copy of the deck, so
these are not part of ``make half-step``). array_read runs on the extracted
array, the others on the schematic:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Normal bound
     - Half bound
   * - access_timing, ss_cold
     - read_after_write_mv
     - 915.85 mV (20 ps)
     - 915.75 mV (10 ps)
   * - access_timing, ss_cold
     - wl_pre_gap_ns
     - 0.975 ns
     - 0.973 ns
   * - read_after_write, ss_cold, nominal cell
     - read_after_write_mv
     - 909.89 mV (20 ps)
     - 909.85 mV (10 ps)
   * - sa_offset, tt, nominal
     - offset_mv
     - -0.699 mV (10 ps)
     - -0.699 mV (5 ps)
   * - array_read (bitcell_array), ss_cold
     - rbl_development_ns
     - 0.481383 ns (5 ps, CI)
     - 0.481373 ns (2.5 ps)
   * - array_read (bitcell_array), tt
     - rbl_development_ns
     - 0.232818 ns (5 ps, CI)
     - 0.232802 ns (2.5 ps)

Not yet rerun
-------------

The retention deck still senses with a 10 ns bound, its print step. read_access
takes ngspice's default bound from its 0.1 ns print step; with a 50 ps bound its
access time at ss_cold moved from 3.095 to 3.005 ns, and with 20 ps the run
stopped on a too small time step at a clock edge. Both are rows on
signoff/pending until their decks hold a bound that does not move a figure.
