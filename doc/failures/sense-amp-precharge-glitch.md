# Sense amplifier precharge pulse at sae

The first enable logic gated the latch-node precharge PMOS with NAND(isob, hg). When sae rose, isob went high one gate before hg went low, and for that gate delay both inputs were high, so the precharge turned on for about 100 ps just as the head and tail switched on. The latch fought the precharge, drew about 40 uA extra and needed 1.3 ns to resolve at typical.

The precharge is now two PMOS in series on each latch node, one gated by samp and one by the tail gate. Both are low only in idle, so the precharge cannot overlap either the sampling window or the latch.
