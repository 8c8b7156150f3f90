# Sense amplifier head switched on as the isolation turned off

In the first working version the head gate was NAND(sae, iso_b), one gate after the isolation gate and one before the tail gate. Its pull-down starts as soon as iso_b passes the NMOS threshold, while the isolation PMOS only turns off once iso_b is within one PMOS threshold of the latch node. At ff_hot the head began to conduct 6 ps after the last isolation current, so the order held by chance only.

The head gate is now NAND(tail_on, sae). The head turns on one full gate after the tail, which itself follows the isolation gate by two gates, and at the falling edge it turns off straight from sae. The margin from isolation off to the first head or tail current is now at least 50 ps at every corner.
