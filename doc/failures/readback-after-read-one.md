# Word 15 read back wrong after the wake, extracted array only

With the extracted array, the retention bench at ff_hot read 80 of 96 bits. In the all-1 run, word 15 was read correctly as ret rose and word 0 was read correctly after the wake, but the read of word 15 in the next cycle (cycle 107) latched 0 in all sixteen columns. The same bench with the schematic array, all-1 run alone, read every bit.

What we saw in column 0 of that read (`signoff sim signoff/leoretain.toml retention --corner ff_hot`, all node voltages written out): the cell held q at 1.319 V, rbl stayed at 1.28 to 1.33 V, and vref was 1.17 V, so the sense amplifier's inputs stood about 120 mV the right way round when sae rose. Its latch still resolved with the rbl side low. The tail node sat at 1.15 V before sae, against 1.24 V in the read of word 0 one cycle earlier, which had followed the long sleep and resolved correctly.

Cause: not found yet. The extracted array changes only the load on rbl as the sense amplifier sees it, so we suspect that the latch's resolution depends on the state that the previous read left in its tail and isolation nodes (compare sense-amp-isolation-kick.md), and that the extracted rbl load tips it.

Fix: not isolated. The run was made before the sense amplifiers' enable sequence moved into the shared sense_timing block and the PMOS LECTOR devices became 0.3/0.5 um. The same bench on the extracted array with both changes reads 96 of 96 bits at ff_hot (`signoff sim signoff/leoretain.toml retention --corner ff_hot`), and its lowest sense-latch node in retention is 1.320 V. Because the cause was never pinned down, readback after retention at the other corners stays on signoff/pending (retention_readback_corners). With the step bounded at 50 ps through each read, the same bench on the extracted array read 96 of 96 at tt, sf_cold and fs_hot as well (`signoff sim`, outside CI), and at ss_cold its all-0 run stopped on a too small time step after two of its three reads.
