# Read after write, attempt 2: a wider long PMOS LECTOR device

Change: both PMOS LECTOR devices of lector_cell went from 0.15/0.5 um (attempt 1) to 0.3/0.5 um, with every other device at its size in the cell.

Why: attempt 1 restored the nominal cell but left sample 22 at 17.6 mV. Twice the width doubles the restore current and halves the device's threshold spread, which set the worst samples.

Run: `signoff sim signoff/leoretain.toml read_after_write --corner ss_cold`, the same 50 fixed-seed mismatch samples on the schematic.

Figure: the margin ran from 878.1 to 911.7 mV over the 50 samples, against at least 135 mV. The worst sample was again sample 22, with qb at 0.790 V when the write word line fell and at 0.919 V at sae. Every sample read right.

What it showed: the restore now finishes within the cycle in every sample, so the margin no longer depends on when sae fires. The row is met and this size stays in the cell.
