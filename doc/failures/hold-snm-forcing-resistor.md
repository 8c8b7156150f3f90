# Forcing resistor loaded the hold butterfly

The hold bench forces one storage node in each sweep through a resistor that `alter` switches between a short and an open value, so that both sweeps see the same mismatch draw. The first version used 1 Tohm (`1T`) as the open value. At ss_cold the storage nodes of lector_cell are held by femtoampere currents, and the 1 pA drawn through that resistor pulled the nominal high level from 0.98 V down to 0.83 V and the low level from 0.45 V down to 0.31 V. At tt the change stayed below 1 mV, so only the cold corners showed it.

The open value is now 1e30 ohm. Going from 1e15 to 1e20 ohm moved the node by 0.9 mV, 1e30 ohm gave the same result as 1e20 ohm, and a tighter abstol (1e-16) changed it by less than 0.1 mV.
