# Read after write, attempt 1: a long PMOS LECTOR device

Change: both PMOS LECTOR devices of lector_cell went from 0.15/0.13 um to 0.15/0.5 um, with every other device at its size in the cell.

Why: a 0 written over a 1 leaves qb at about vdd minus an NMOS threshold, and only the pull-up and the PMOS LECTOR device restore it before the read in the next cycle. The PMOS LECTOR device sees a source-gate voltage of about one NMOS threshold, so at -40 C the 0.13 um device, with its higher threshold, restored in subthreshold. At the low drain voltage of the restore the halo implants give a 0.5 um channel the lower threshold.

Run: `signoff sim signoff/leoretain.toml read_after_write --corner ss_cold`, 50 fixed-seed mismatch samples on the schematic, and the same run with `--samples 0` for the nominal cell.

Figure: 888.8 mV for the nominal cell (12.9 mV before the change). Over the 50 samples the margin ran from 17.6 to 909.4 mV, and one sample (sample 22) stayed under 135 mV. Its qb stood at 0.603 V when the write word line fell and at 0.697 V at sae, and it still read right.

What it showed: the nominal restore is fast, but a sample whose PMOS LECTOR device and write access device draw unlucky thresholds still leaves qb near 0.7 V at sae. The worst samples lie on a steep slope of margin against qb, so the restore current needs a good deal more headroom, not a few percent.
