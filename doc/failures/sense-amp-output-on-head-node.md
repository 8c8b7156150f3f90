# Sense amplifier outputs fed from the latch head node

To cut the idle leakage of the two output inverters we first fed their PMOS from the latch head node, expecting that node to sag once the head switch is off. It did not. In idle both latch nodes sit at vdd, so the two latch PMOS (1 um, L = 0.13 um) conduct from the latch nodes into the head node and hold it within 30 mV of vdd. The output PMOS then leaked as if tied to vdd, 9 nA of the 15.8 nA that the block drew at ff_hot.

The output inverters and the tail-gate pull-up now hang from their own header, gated like the head, with nothing else feeding that node in idle. It sags about 0.1 V in idle and the three PMOS below it leak a fraction of their own off current.
