# Hold ratio, attempt 1: a strong NMOS LECTOR device

Change: both NMOS LECTOR devices of lector_cell went from 0.3/0.13 um to 1.0/0.13 um, with every other device at its size in the cell.

Why: in the inverter whose output is low, leakage from the precharged bitline lifts the low node through the near-cut-off NMOS LECTOR device, and that lift raises the off current of the opposite pull-down. A stronger LECTOR device should hold the low node closer to ground and take that share away.

Run: `make -C characterization lct` (characterization/lct_sweep.py), which runs benches/hold_ratio.sp by hand on a resized copy of the schematic at ff, 1.32 V, 125 C. Its table is doc/lct_sweep.rst, point "strong NMOS LECTOR".

Figure: 2.52 nA (state 0) and 2.46 nA (state 1) for the LECTOR cell against 2.41 nA for the 6T cell, a hold ratio of 1.045 against 1.124 for the cell as it stood.

What it showed: the low-node lift is only a few percent of the current. Almost all of it is the off current of the pull-down under the inverter whose output is high, where the NMOS LECTOR device follows its gate at vdd and leaves the pull-down nearly its whole drain voltage. A stronger device there cannot lower that node.
