# Word-line driver pull-ups leaked 10 nA each at ff_hot

The first word-line driver had both output pull-ups stacked from short 2 um PMOS devices. At ff_hot (1.32 V, 125 C) one driver leaked 10.2 nA with both outputs held low, so seventeen drivers took 0.17 uA against the 0.15 uA share of the retention budget before any other leakage was counted.

Cause: one short PMOS leaks about 15 to 19 nA/um at ff_hot (doc/offcurrent.rst), and stacking two cuts that mainly by the DIBL and body effect of the upper device, not by orders of magnitude.

Fix: the write word line, which only needs to reach vdd within the write phase, has its pull-up stack at L = 0.5 um, where the off current per um at ff_hot is several times lower; the read word line, which sets the access time, keeps a 0.18 um stack. The shares are printed by the retention bench.
