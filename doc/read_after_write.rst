Read after write
================

A read of the word written in the cycle before is the hardest read in the
macro. A write of 0 over a 1 pulls q low through the write driver, while qb
is lifted by its NMOS access device from blb at vdda, which gets it only to
about vdda minus an NMOS threshold. The cell itself has to bring qb the rest
of the way, and qb is the gate of the read data device, so a half-restored
qb gives a weak read current in the next cycle.

In a LECTOR cell the restore goes through the pull-up and the PMOS LCT. The
LCT's gate is the node above the off pull-down, which follows qb through
the NMOS LCT, so the LCT sees a source-gate voltage of only about one NMOS
threshold. In the first cut (0.15/0.13 um) that left the LCT in subthreshold
at -40 C, and the read_after_write bench kept only 12.9 mV of margin at
ss_cold (doc/failures/read-after-write-restore.md).

Restore path
------------

The PMOS LCT is now 0.3/0.5 um. At the low drain voltage of the restore the
halo implants give the long channel the lower threshold, so the LCT runs
above threshold, and the width covers samples with unlucky thresholds. The
pull-up keeps its 0.15/1.0 um, which sets most of the cell's retention
leakage. The two attempts that led here are recorded in
doc/attempts/read_after_write_1.md and _2.md.

Sense moment
------------

sae still comes from the logic's delay line of four kit delay cells. The
access_timing bench compares its moment with the time a settled cell needs
to pull rbl 285 mV below vdda, which is what a 0 needs at sae (150 mV of
reference offset and 135 mV of margin). The delay is five to twelve times
longer than the development at every corner, and now that the written node
is restored within the cycle, the late sae costs nothing but access time. A
replica read column was therefore not needed.

Results
-------

Every figure is from the schematic, by ``signoff sim
signoff/leoretain.toml BENCH --corner CORNER``. read_after_write_mv is vref
minus rbl at the moment sae rises in the read of a 0 written over a 1 in
the cycle before, the worst column in access_timing and the worst of 50
fixed-seed mismatch samples in read_after_write.

.. list-table:: access_timing, whole macro with the logic as transistors
   :header-rows: 1

   * - Corner
     - read_after_write_mv
     - read_after_write_one_mv
     - t_sae_ns
     - t_development_ns
     - sae_over_development
     - wl_pre_gap_ns
     - Bits read right
   * - tt
     - 1030.7
     - 108.0
     - 1.200
     - 0.152
     - 7.89
     - 0.668
     - 48 of 48
   * - ss_cold
     - 915.9
     - 116.5
     - 1.422
     - 0.274
     - 5.19
     - 0.975
     - 48 of 48
   * - ff_hot
     - 1130.2
     - 99.6
     - 1.146
     - 0.097
     - 11.85
     - 0.534
     - 48 of 48
   * - sf_cold
     - 911.5
     - 113.1
     - 1.269
     - 0.228
     - 5.57
     - 0.766
     - 48 of 48
   * - fs_hot
     - 911.2
     - 110.0
     - 1.634
     - 0.195
     - 8.40
     - 0.890
     - 48 of 48

read_after_write_one_mv is rbl minus vref at sae in the read of a 1 written
over a 0. t_sae_ns and t_development_ns are taken from the rising read word
line, in the read of a settled word. Each corner took 655 to 765
CPU-seconds.

The one-column read_after_write bench at ss_cold gives 909.9 mV for the
nominal cell, and 878.1 to 911.7 mV over 50 mismatch samples, the worst
being sample 22. With its step bound halved from 20 to 10 ps the nominal
cell gives 909.85 against 909.89 mV.

Cost of the change
------------------

The longer LCT adds gate area to each cell but hardly moves its leakage,
because the LCT is on in both inverters and the leakage is set by the off
pull-up and pull-down. Before is the first cut with the 0.15/0.13 um LCT,
after is the cell as it stands, both on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Bench
   * - hold_ratio
     - ff_hot
     - 1.124
     - 1.060
     - hold_ratio
   * - hold_snm, worst of 50 samples at 1.08 V
     - tt
     - 208.1 mV
     - 165.0 mV
     - hold_snm
   * - hold_snm, as above
     - ss_cold
     - 169.1 mV
     - 150.4 mV
     - hold_snm
   * - hold_snm, as above
     - ff_hot
     - 95.9 mV
     - 127.5 mV
     - hold_snm
   * - hold_snm, as above
     - sf_cold
     - 131.2 mV
     - 130.9 mV
     - hold_snm
   * - hold_snm, as above
     - fs_hot
     - 150.8 mV
     - 207.0 mV
     - hold_snm
   * - array with precharge in retention, state 0
     - ff_hot
     - 576 nA
     - 575.6 nA
     - retention
   * - read access
     - ss_cold
     - 3.095 ns
     - 3.095 ns
     - read_access

The before figures of hold_ratio, hold_snm and the array's share are from
the first cut's CI run. The read access before the change was run with the
shared sense_timing already in place, so that the two read access figures
differ only by the cell, and a settled read does not see it. The hold
margin fell by 19 mV at ss_cold and 43 mV at tt, and rose at ff_hot and
fs_hot, and every corner keeps more than 45 mV over the 80 mV limit. The
macro's retention current at ff_hot went from 0.871 to 0.799 uA over both
changes, and almost all of that fall is the shared sense_timing (R15 in
doc/design_review.rst).
