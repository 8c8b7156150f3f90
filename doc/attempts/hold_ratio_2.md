# Hold ratio, attempt 2: a long, weak LECTOR pair

Change: both LECTOR devices of each inverter, NMOS and PMOS, made 0.15/0.5 um (from 0.3/0.13 um and 0.15/0.13 um).

Why: the node between the NMOS LECTOR device and the off pull-down settles where the follower's current meets the pull-down's off current. A weaker follower should pull that node lower, so that the pull-down loses drain voltage and, through DIBL, off current.

Run: `make -C characterization lct` (characterization/lct_sweep.py), benches/hold_ratio.sp by hand on a resized copy of the schematic at ff, 1.32 V, 125 C; doc/lct_sweep.rst, point "long LECTOR pair".

Figure: 2.78 nA (state 0) and 2.71 nA (state 1) against 2.41 nA for the 6T cell, a hold ratio of 1.152, worse than the cell as it stood (1.124).

What it showed: on sg13_lv a long NMOS leaks more than a short one at ff_hot (halo implants lower the long-channel threshold, doc/offcurrent.rst), so lengthening the follower makes it stronger in subthreshold, not weaker. The node above the pull-down stays near vdd.
