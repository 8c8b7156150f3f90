# The word-line to precharge gap was a few picoseconds

The first function runs that finished (the function bench by hand with a Newton-limited build of PSP103, an own check that has since been removed, schematic) read every bit right at tt, ss_cold, ff_hot and sf_cold, but the least gap between precharge and any word line was only 0.085 ns at tt, 0.098 ns at ss_cold, 0.061 ns at ff_hot, 0.117 ns at sf_cold and 0.0023 ns at fs_hot. The wl_precharge_gap row asks only for a gap above zero, so it held, with no margin for wire delay in a layout.

Cause: both orderings were made by the same logic threshold. The word line was enabled as soon as pre_fb crossed the gate's threshold, while pre_b was still rising towards the 90% at which precharge counts as off, and precharge was released as soon as the replica word lines crossed the threshold on their way down, while the word lines were still above 10%. The slow PMOS of fs_hot stretches both edges of the lines against the gates.

Fix: one kit delay cell (sg13g2_dlygate4sd3_1) on each side in leoretain_ctrl. pre_fb reaches the word-line enables through one, and the replica lines hold precharge off through another after they have fallen. At tt the least gap went from 0.085 to 0.568 ns, with 512 of 512 bits read right. The read path is one delay cell longer.
