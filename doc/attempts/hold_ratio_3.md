# Hold ratio, attempt 3: one long LECTOR device at a time

Change: two points, each lengthening one LECTOR device type and keeping the other at its size in the cell. First the NMOS LECTOR devices at 0.3/0.5 um with the PMOS ones at 0.15/0.13 um, then the PMOS LECTOR devices at 0.15/0.5 um with the NMOS ones at 0.3/0.13 um.

Why: attempt 2 changed both types together, so it could not tell which one lost. Taken one at a time, a long PMOS LECTOR device cuts the pull-up side's leakage into the low node without making the NMOS follower stronger, and a long NMOS LECTOR device shows the follower's share alone.

Run: `make -C characterization lct` (characterization/lct_sweep.py), benches/hold_ratio.sp by hand on a resized copy of the schematic at ff, 1.32 V, 125 C; doc/lct_sweep.rst, points "long NMOS LECTOR" and "long PMOS LECTOR".

Figure: 1.036 with the long NMOS LECTOR devices and 1.033 with the long PMOS LECTOR devices (2.49 and 2.43 nA against 2.41 nA for the 6T cell), the best of the three attempts.

What it showed: no size of the four LECTOR devices moves the ratio by more than a few percent, because LECTOR on this kit saves only the DIBL of the small drop across the follower. Reaching 0.6 would need a device with a higher threshold in the LECTOR position, or a separate bias for it, and neither is in the sg13_lv-only cell of the specification. The hold_ratio row stays printed as unmet with its best figure, 1.033.
