# Readback after retention at every corner, attempt 1: the bounded-step deck at the other corners

Change: none to the design. The retention deck now bounds its step at 50 ps from 2 to 6 ns after each of its three reads (doc/half_step.rst), where it had sensed with its 10 ns print step, the reason its readback row was held at ff_hot alone. The same deck was run at the four corners that the row leaves out.

Why: the readback row (96 bits) should hold at every corner. With the step bounded through each read, a latch can no longer decide within one step, so the deck can be trusted away from ff_hot.

Run: `signoff sim signoff/leoretain.toml retention --corner CORNER` for tt, ss_cold, sf_cold and fs_hot, each on the extracted array, on 2026-12-26.

Figure: fs_hot read 96 of 96 and printed 0.283 uA. tt and sf_cold read 96 of 96, but the current had not settled at the end of the 2 us sleep (drift 12% and 24% against the 5% that the deck allows), so the deck printed its error line and no i_retention_ua, and the sign-off voided the run and with it the readback figure. At ss_cold the all-0 run stopped on "timestep too small" at 2.172 us (node ret, trapezoidal integration), after its reads at 2.14 and 2.16 us but before dout was sampled at 2.179 us, so 80 of 96 were counted. The all-1 run read 48 of 48.

What it showed: every read that the deck reached was right at every corner. Two things keep the row at ff_hot. The deck ties its readback figure to a settled current, which only the hot corners reach within 2 us, and the trapezoidal run at ss_cold stops on a too small time step near the end.
