# The retention guard did not act with the clock stopped

The first cut of leoretain_ctrl took the first access after retention at the first rising edge once the clock had been stopped through retention, where the port table asks for one full cycle after ret falls. It was found in the review of the first cut and seen in an Icarus run of that RTL with the kit's Verilog cell models (run by hand, not kept): ret high for 60 ns with clk stopped low, ret low, then a write offered at the first edge. wen rose at that edge.

Cause: the guard was a register that sampled ret at rising edges (ret_q). With the clock stopped it still held the 0 taken before ret rose, so nothing blocked the first edge. ret also reached the D input of the start toggle without a register.

Fix: the guard is now ret_released in leoretain_ctrl_core. ret clears it asynchronously, and the first rising edge after ret has fallen sets it, so the access offered at that edge is refused and the next one is taken. The kit's flip-flops in the synthesis set have an asynchronous reset and no set, so the register holds the guard's complement and ret drives its reset. The same Icarus sequence on the new RTL refused the write at the first edge and took it at the second. The sequence is now part of the logic bench (rtl/bench/ctrl_bench.sv, doc/logic_bench.rst), on the RTL and on the synthesised netlist, and the planted fault tests/faults/ret_guard_clock_edge.patch, which takes ret at the clock edge only, fails it.
