# Readback after retention at every corner, attempt 3: gear integration at ss_cold

Change: in a scratch copy of the project only, `.option klu method=gear` in benches/retention.sp, as the access_timing deck has, with the 50 ps bound of attempt 1. The project's deck keeps trapezoidal integration, since this run alone has been made with gear.

Why: the trapezoidal run of attempt 1 stopped on "timestep too small" near its end at ss_cold, and gear integration took access_timing, which also runs the logic as transistors, through at every corner.

Run: `signoff sim signoff/leoretain.toml retention --corner ss_cold` in that copy, extracted array, 2026-12-26, 532 s of analysis.

Figure: the run went through, and 96 of 96 bits were read back. The current drifted by 24% and 26% between the two halves of the measured span (0.0013 uA, the ground at 0.035 V and still rising in the all-0 state), so the deck printed its error line and no i_retention_ua, and the sign-off voided the run.

What it showed: with gear or with half the bound, ss_cold reads back right. What still keeps the row at ff_hot is the deck, which reports its readback only when the current has settled. The next step is a deck that prints the readback figure on its own and leaves i_retention_ua out where the current has not settled, so that a missing current still fails retention_current at ff_hot, with gear integration, and then the row at every corner.
