# The LECTOR cell draws more hold current than the 6T cell at ff_hot

The hold_ratio bench at ff_hot (1.32 V, 125 C) gave 1.07 for the first cut and 1.12 once the NMOS LECTOR device was widened to 0.3 um for the hold noise margin (1.06 with the later 0.3/0.5 um PMOS LECTOR device, doc/lct_sweep.rst), against the 0.6 row. The 6T reference draws 2.41 nA, almost all of it the off current of one 0.3/0.13 um pull-down.

Cause: in the inverter whose output is high, the NMOS LECTOR device has its gate at vdd and follows. At ff_hot its current at a gate-source voltage near zero is already as large as the off current of the pull-down below it, so the node between them settles only a little under vdd, and the pull-down keeps almost all of its drain voltage. Cutting the pull-down current by the DIBL of a 0.37 V drop would need a LECTOR device about a thousand times weaker than the pull-down at the same gate voltage. Longer devices do not give that on this kit, because a long sg13_lv NMOS leaks more than a short one at ff_hot (doc/offcurrent.rst). In the other inverter, leakage from the precharged bitline lifts the low node by a few mV through the LECTOR device, which raises the off current of the opposite pull-down, so the LECTOR cell ends slightly above the 6T cell.

Attempts, each run with `make -C characterization lct` (doc/lct_sweep.rst, schematic, ff_hot):

1. A strong NMOS LECTOR device (1.0/0.13 um), to hold the low node down: 1.045.
2. A long, weak LECTOR pair (both 0.15/0.5 um), to lower the follower's node: 1.152.
3. A long NMOS or a long PMOS LECTOR device alone (0.3/0.5 um or 0.15/0.5 um): 1.036 and 1.033.

No size of the four LECTOR devices brings the ratio near 0.6, so the hold_ratio row stays pending with its best figure. A device with a higher threshold in the LECTOR position, or a separate bias for it, would be needed, and neither is in the sg13_lv-only cell of the specification.
