# A word read in the cycle after its write kept no margin

In the read_after_write bench at ss_cold (`signoff sim signoff/leoretain.toml read_after_write --corner ss_cold --samples 0`, schematic) a 0 written over a 1 and read in the next cycle left rbl only 12.9 mV under vref when sae rose, against the 135 mV that the read budget needs. The cell's rising node qb stood at 0.578 V when the write word line fell and at 0.651 V at sae. A settled cell gives about 900 mV.

Cause: the NMOS access device lifts the rising node only to about vdd minus a threshold, so the cell itself has to restore it, and qb is the gate of the read data device. The PMOS LCT sits in that path with its gate on the node above the off pull-down, which follows qb through the NMOS LCT. Its source-gate voltage is therefore only about one NMOS threshold, and at -40 C the 0.13 um PMOS LCT with its higher threshold conducted in subthreshold. The restore took far longer than the 10 ns between the write and the read.

Fix: a PMOS LCT of 0.3/0.5 um in place of 0.15/0.13 um. At the low drain voltage of the restore the halo implants give the long channel the lower threshold, so the same source-gate voltage now drives it above threshold, and the extra width covers the samples with unlucky thresholds. We first tried 0.15/0.5 um, which lifted the nominal cell to 888.8 mV but left one of 50 mismatch samples at 17.6 mV (doc/attempts/read_after_write_1.md). With 0.3/0.5 um the worst of the same 50 samples kept 878.1 mV, and its qb stood at 0.790 V at the end of the write and 0.919 V at sae (doc/attempts/read_after_write_2.md).
