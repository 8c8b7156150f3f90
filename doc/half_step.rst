Runs with half the time-step bound
==================================

A sense latch decides within a few tens of picoseconds, so a read can come out
differently when ngspice takes a long step across the decision. The
whole-macro function and supply_current decks therefore give tran an explicit
step bound of 50 ps, scaled by the parameter step_scale, and hold it for the
whole run because their reads are spread over it.

``make half-step`` runs these benches, and read_access and retention (see
below), once more at tt with step_scale set to 0.5 (a 25 ps bound), through
``signoff sim signoff/leoretain.toml function supply_current read_access
retention --corner tt --at step_scale=0.5``. A figure that moves between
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

read_access and retention
-------------------------

read_access now bounds its step at 50 ps through the whole run, scaled by
step_scale like function, and joins ``make half-step``. Both runs below are
``signoff sim signoff/leoretain.toml read_access --corner ss_cold --at
step_scale=1,0.5`` on the extracted array. Every column latched its value in
both.

.. list-table::
   :header-rows: 1

   * - Figure
     - 50 ps bound
     - 25 ps bound
   * - t_access_ns
     - 2.8625 ns
     - 2.8374 ns
   * - t_sae_ns
     - 1.7960 ns
     - 1.7737 ns
   * - vref_minus_rbl_one_mv
     - -138.68 mV
     - -139.07 mV
   * - vref_minus_rbl_zero_mv
     - 909.78 mV
     - 908.31 mV

The access time moved by 0.025 ns (0.9%), which is how far sae moved with
the step, and the margins at sae moved by less than 1.5 mV. The 0.1 ns bound
that the bench had before gave 2.9315 ns in CI, 0.07 ns longer. A 20 ps
bound had stopped this bench on a too small time step at a clock edge of the
stimulus, on the schematic array, while 25 ps runs through on the extracted
one.

The retention deck prints every 10 ns across its 2.2 us runs, so a bound for
the whole run would cost about 44,000 steps a state. It bounds the step only
around its three reads instead: a pulse source that drives nothing but a
resistor has a corner every step_bound (50 ps) from 2 to 6 ns after each
accepted read, and ngspice must land on every corner. That span holds the
rise of sae and the latch's decision at every corner. Both runs below are
``signoff sim signoff/leoretain.toml retention --corner ff_hot --at
step_scale=1,0.5`` on the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - 50 ps bound
     - 25 ps bound
   * - retention_bits_correct
     - 96
     - 96
   * - i_retention_ua
     - 0.797258 uA
     - 0.797257 uA
   * - i_logic_retention_ua
     - 7.21954 uA
     - 7.21954 uA
   * - sa_latch_low_v
     - 1.32003 V
     - 1.32003 V
   * - CPU time
     - 533 s
     - 644 s

No bit and no figure changed. The deck with its old 10 ns bound gave the
same 96 bits and 0.797241 uA in CI, and its analysis took 320 s there.

model
-----

The model bench bounds the step of its read-path deck at 10 ps and keeps the
read_access deck's 50 ps for its transistor access, both scaled by
step_scale. Both runs below are ``signoff sim signoff/leoretain.toml model
--corner tt --at step_scale=1,0.5``, with the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Normal bounds
     - Half bounds
   * - T_SENSE_DELAY_NS (read-path deck)
     - 1.4185 ns
     - 1.4176 ns
   * - T_LATCH_NS (read-path deck)
     - 0.69435 ns
     - 0.69416 ns
   * - T_WL_NS (read-path deck)
     - 0.3525 ns
     - 0.35248 ns
   * - model_access_ns
     - 2.1129 ns
     - 2.1118 ns
   * - transistor_access_ns
     - 2.1687 ns
     - 2.1278 ns
   * - access_error_pct
     - 2.574%
     - 0.754%

The block parameters moved by less than 0.1%. The transistor access moved by
41 ps (1.9%), and the model's error with it, from 2.57% to 0.75%, both far
under the 15% of the row. The whole-macro access moves with its step at tt
by about as much as read_access does at ss_cold (25 ps), because sae's own
crossing moves with the step.
