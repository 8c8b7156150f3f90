# Reads of a 1 failed in the macro at ff_hot

In the retention bench at ff_hot, every word of all 1 read back as 0, while all 0 read back correctly and the sense amplifier alone (sa_offset bench) showed an offset of -4.1 mV at ff_hot.

Cause: we saved the sense-amplifier nodes of one column around a read of a 1. When samp turned the PMOS isolation on, rbl fell from 1.32 V to 1.16 V and vref only from 1.17 V to 1.145 V, so at the moment sae rose the two latch nodes were 6 to 9 mV apart instead of about 120 mV. The isolation devices (0.6/0.5 um) draw their channel charge from both sides as they turn on. On the rbl side that charge comes from about 20 fF of bitline, on the vref side from a 1 pF reference shared by sixteen columns, so the kick is almost all on rbl and eats the margin of a 1. The sa_offset bench drives rbl through 10 kOhm and did not show it.

Fix: isolation devices of 0.3/0.25 um, a quarter of the gate area. The read_access bench now prints vref minus rbl at the moment sae rises for both values at every corner that it runs.
