# One clock inverter per falling-edge flop

The first synthesis of leoretain_ctrl gave each of the 17 falling-edge registers (the end toggle and dout) its own sg13g2_inv_1 on clk. The kit has no falling-edge flip-flop, so dfflibmap inverts the clock at every flop, and abc does not merge the copies even when the RTL names one inverted clock. Separate inverters add 16 cells to every macro simulation and let the end toggle and the dout register see different clock edges, which matters because the dout enable comes from the end toggle.

We now instantiate one sg13g2_inv_2 by hand (u_clk_inv, with keep) and clock every falling-edge register from its output.
