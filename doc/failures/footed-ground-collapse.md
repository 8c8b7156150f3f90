# The footed ground had no bound in retention

With the footer off and nothing else on the cells' ground, the operating point of the macro in retention at ff_hot put vgnd at 1.18 V, with every latch collapsed to near vdd, and at sf_cold it left every latch at its metastable point. The plan's bound is 0.25 V.

Cause: the only path from vgnd to vss in retention was the off footer. At ff_hot the cells' leakage into vgnd is tens of times the footer's off current, and the leakage falls only slowly as vgnd rises (body effect and DIBL), so the balance lies far above 0.25 V or is lost. The sf corner makes the pull-ups leak more while the footer leaks less.

Fix: a diode-connected NMOS across the footer. Its current grows a decade for each subthreshold slope of vgnd, so vgnd settles where the clamp carries the cells' leakage, at every corner. The footed_ground bench takes the settled level at every corner from the operating point with each cell's high node held at vdd, then releases the cells for 20 ns and checks that every latch kept its state. The .nodeset of both storage nodes that we used first did not hold at the cold corners.

The first clamp, 2/0.13 um in two fingers, settled vgnd at 0.333 V at sf_cold, over the 0.25 V bound, and the latches did not hold their state there. The clamp is now 4/0.5 um in four fingers. With it the footed_ground bench (`signoff sim signoff/leoretain.toml footed_ground --corner CORNER`, schematic) gave 0.084 V at tt, 0.153 V at ss_cold, 0.093 V at ff_hot, 0.216 V at sf_cold and 0.077 V at fs_hot, with every latch held.
