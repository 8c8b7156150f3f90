# A reset in retention closed the footer for good

In the first cut a reset pulse with ret high and the clock stopped turned the footer on, and it stayed on after rst_n rose. By the estimate of that review, the array then draws about 1.9 uA at ff_hot and the macro about 2.3 uA, over the 2 uA of the retention row. It was found in the review of the first cut and seen in an Icarus run of that RTL with the kit's Verilog cell models (run by hand, not kept): foot was high 20 ns after a reset pulse given in retention with clk stopped low.

Cause: the footer condition held the footer on while the logic was in reset, and reset is released through the two-flop synchroniser, which needs clock edges that never come in retention.

Fix: the footer condition no longer looks at reset. It is `~ret | clk | active | replica_up`, and active is held low in reset, so the footer follows ret during reset. The same Icarus sequence on the new RTL kept foot low through the reset pulse and after it, and raised it when ret fell. The sequence is now part of the logic bench (rtl/bench/ctrl_bench.sv, doc/logic_bench.rst), on the RTL and on the synthesised netlist.
