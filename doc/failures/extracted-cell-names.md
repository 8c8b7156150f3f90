# Cell states did not reach the extracted array

With the array taken from its layout, the read_access bench printed "IC on non-existent node" for every storage node and ignored them all, so the macro benches would have started each cell from the operating point, which power-up-metastable.md shows to be meaningless.

Cause: the extracted array is flat. A node that the schematic calls xcell_3_7.q is the net xcell_3_7_q of the extracted subcircuit, so the `.ic` lines written for the schematic (v(xm.xarray.xcell_3_7.q)) named nothing. The replica row had a second problem: its sixteen cells touch no port of their own, so LVS matched any replica cell to any other and left their storage nets with generated names.

Fix: benches/stimulus.py writes each node under both names, and ngspice sets the one that its netlist holds and ignores the other with a warning. layout/draw_array.py labels the replica cells' q and qb on Metal1 in the top cell, so that LVS names them as the schematic does.
