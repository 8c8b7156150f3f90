CPU time of the whole-macro runs
================================

The whole macro holds about 6,400 PSP devices (2,114 of them in the synthesised
logic) and about 23,000 unknowns, because every PSP instance adds internal
nodes. One Newton iteration takes about 34 ms on one core, and 91% of that is
the evaluation of the device models, so the CPU time of a run is set by its
number of time points and iterations. Every run below is one ngspice thread on
the schematic at tt, 1.2 V, 27 C.

First timed run
---------------

The first function run (``signoff sim signoff/leoretain.toml function --corner tt``,
``tran 20p``, default SPARSE solver, trapezoidal integration) used 15.3
CPU-minutes and stopped at 130 ns of 1480 ns with "timestep too small". It was
over the 12 CPU-minute budget before it had finished a tenth of its cycles.

Cuts
----

CUTS_TEXT
