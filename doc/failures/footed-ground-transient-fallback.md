# The footed ground came from ngspice's transient fallback

The first footed_ground bench took the settled ground from the operating point of the macro in retention, with each cell's high node held at vdd by .ic. That operating point did not converge, and ngspice fell back to a 10 us pseudo-transient ("Transient op started"). At sf_cold the bench printed 0.216 V, while a DC sweep of one cell times 272 against the footer and clamp gave 0.160 V.

Cause: the footed ground is a high-impedance node between 272 leaking cells and a diode clamp, and the whole macro's Newton solve from a flat start did not find it. The fallback stops after a fixed pseudo-time, so its level is not settled.

Fix: the bench now holds the cells' ground with a source, sweeps it from 0 to 0.3 V in a DC sweep, and takes the level where that source carries no current. We first set the cells' states with .nodeset, first on the storage nodes and then on every node of each cell. At the cold corner the first Newton solve met a singular matrix, gmin stepping dropped the nodesets, and every latch of the all-1 macro fell to 0. The high node of every cell is therefore tied to vdda by a 0 V source, where a settled cell holds it, and the bench checks that each cell's own low node stays under half of vdd at the settled level. At sf_cold the bench now gives 0.162 V (all 0) and 0.160 V (all 1), close to the single-cell estimate, with no transient fallback in the log (`signoff sim signoff/leoretain.toml footed_ground --corner sf_cold`, schematic).
