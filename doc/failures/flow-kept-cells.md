# Kept kit cells against the flow's resizer and tree builder

The first run of the stock flow set dont_touch on all 97 kit cells of the RTL's top level before floorplanning. Global placement then stopped with RSZ-3006 on read_go: repair_design wanted to buffer that net, which has 19 loads against the Liberty fanout limit of 8, and OpenROAD will not reconnect a pin of a dont_touch instance. write_go, with 50 loads, has the same problem.

Setting dont_touch on u_clk_inv as well stopped clock tree synthesis with ODB-0370, because the tree builder has to move the inverter's input onto a leaf of the tree. Without dont_touch, repair_clock_inverters replaces u_clk_inv with one clone beside each of the 17 falling-edge registers, which is the very split that doc/failures/ctrl-clock-inverters.md removed from the SPICE view.

We now set dont_touch in two steps (flow/keep_cells.tcl). Before floorplanning, every kit cell whose input net has more than eight loads stays free. After the resizer has buffered those nets (POST_RESIZE_TCL), the rest are set too. Timing-driven placement and buffer removal are off, because both would take out the kit buffers and delay cells that are still free. u_clk_inv is left to the tree builder. In the routed block the end toggle and dout are clocked by separate clones, and the hold check with propagated clocks covers that split. flow/figures.py fails the run if any of the 96 other kit cells is missing, swapped for another cell or not dont_touch at the end.
