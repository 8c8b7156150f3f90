# Readback after retention at every corner, attempt 2: half the step bound at ss_cold

Change: none to the design or the deck. The ss_cold run of attempt 1 was repeated with step_scale at 0.5, a 25 ps bound from 2 to 6 ns after each read.

Why: the stop of attempt 1 came 6 ns after the last bounded span, and whole-macro runs with the kit's model have stopped on a too small time step at points that move with small changes of the run (doc/failures/psp103-newton-runaway.md). A run that goes through shows whether the stop is a fault of the circuit or of the integration.

Run: `signoff sim signoff/leoretain.toml retention --corner ss_cold --at step_scale=0.5`, extracted array, 2026-12-26, 702 s of analysis.

Figure: 96 of 96 bits read back. The current drifted by 27% and 24% between the two halves of the measured span, so the deck printed its error line and no i_retention_ua, and the sign-off voided the run.

What it showed: at ss_cold the readback is right, and the stop of attempt 1 belongs to the integration. The readback figure is still lost with the unsettled current, so the deck must report it apart from the current before the row can widen.
