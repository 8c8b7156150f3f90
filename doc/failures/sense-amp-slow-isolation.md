# Sense amplifier isolation too slow to track rbl

A 0.15/0.5 um isolation PMOS was first chosen for its low off current on the vref side, where it holds 150 mV in idle. Its on-resistance is about 47 kOhm at ss_cold, which with the latch node of about 12 fF gives a time constant near 0.6 ns. In the macro rbl is still falling while samp is high, so the latch node would trail it by the slope times 0.6 ns, about 160 mV at the 275 mV/ns of a discharging read.

The isolation devices were widened to 0.6/0.5 um, about 15 kOhm at ss_cold and a time constant near 0.15 ns, which costs about 0.5 nA more at ff_hot on the vref side.
