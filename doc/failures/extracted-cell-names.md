# Cell states did not reach the extracted array

With the array taken from its layout, the read_access bench printed "IC on non-existent node" for every storage node and ignored them all, so the macro benches would have started each cell from the operating point, which power-up-metastable.md shows to be meaningless.

Cause: the extracted array is flat. A node that the schematic calls xcell_3_7.q is the net xcell_3_7_q of the extracted subcircuit, so the `.ic` lines written for the schematic (v(xm.xarray.xcell_3_7.q)) named nothing. The replica row had a second problem: its sixteen cells touch no port of their own, so LVS matched any replica cell to any other and left their storage nets with generated names.

What did not work: writing each node under both names. ngspice ignores a missing node with a warning only when the value is a plain number. With a parameter expression such as {vdd*0} it stops on ".ic syntax error".

Fix: benches/stimulus.py names the nodes as the extracted array does, because every bench of the sign-off now simulates it, and the retention and footed_ground benches probe the cells under the same names. layout/draw_array.py labels the replica cells' q and qb on Metal1 in the top cell, so that LVS names them as the schematic does. A `signoff sim --schematic` run of a macro bench now stops on the `.ic` lines, so the macro benches run on the extracted array only.
