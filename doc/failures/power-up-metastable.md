# The operating point left every cell metastable

The first whole-macro transient started from ngspice's operating point. Every LECTOR cell came out of it with q and qb near mid-rail, so the first writes and the hold currents measured from that start were meaningless.

Cause: a symmetric latch has a solution at its metastable point and Newton's method finds it from a flat start. A noiseless transient keeps it there.

Fix: every macro bench includes benches/stimulus/power_up.inc, written by benches/stimulus.py, which sets each of the 272 cells (array and replica row) to a state drawn with a fixed, named seed (POWER_UP_SEED), as a power-up would leave them. The retention and hold-ratio benches set all 0 and then all 1 themselves.
