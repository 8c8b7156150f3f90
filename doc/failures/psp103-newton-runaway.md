# The whole-macro transients stop on a too small time step

Every whole-macro transient with switching accesses stops with "timestep too small" at a point that moves from run to run. The first function runs at tt stopped between 52 and 382 ns, during the first writes. With the design as it stands, `signoff sim signoff/leoretain.toml function --corner tt` stopped at 64.6 ns (trouble with node "ret") and `signoff sim signoff/leoretain.toml supply_current --corner tt` at 120.8 ns (trouble with node "clk"). In the CI run of the finished design the two stopped at 77.7 and 142.7 ns, and the function bench stopped between 65.9 and 89.7 ns at the other corners. The node that ngspice names is only the first node of the matrix, a stimulus source.

What did not fix it: every change to the run moved the failure point and none removed it. We tried a finer print step, reltol, trtol 14 and 20, abstol, vntol, gmin, rshunt, tmax, gear against trapezoidal integration, a faster clock, a stronger bench clock driver, small capacitors on the write driver's stack nodes, a reordered or shared write-driver stack, and the replica row's bitline nets tied to the precharge. An earlier version of this note put the failure on those floating replica bitlines and fixed it with gmin; a longer run failed with that fix in place, so it was withdrawn, and the decks now set only `.option klu`.

Cause: we followed the Newton iterations of a failing step. At a busy switching edge, with about 20 flip-flops and their word-line and bitline loads moving at once while the step grows, one iterate runs a node voltage away to between 1e4 and 1e8 V. The kit's PSP103 model, compiled with OpenVAF into psp103.osdi, does no limiting of its branch voltages between iterations (the `$limit` of Verilog-A is not used in the kit's source), so it evaluates its junction model at that voltage and returns NaN. ngspice then cuts the step and starts again from the NaN iterate, because OSDI devices have no state of their own to predict from, and every smaller step fails the same way. The failure point is chaotic: it depends on the exact sequence of step sizes, which is why every option moved it.

Fix: the long whole-macro benches (function and supply_current) now run the synchronous part of the logic, leoretain_ctrl_core, in Icarus through ngspice's d_cosim, and keep every kit cell that drives or reads an analog block as transistors: the sense delay line, the precharge-ready and replica-hold delay cells, the phase and row gates, the line buffers and one gate in front of every analog input. This removes the roughly 20 flip-flops that switch at each clock edge from the Newton iterations, which is where the runaway started, and the benches then run to the end with the kit's psp103.osdi. Under `signoff sim` the function bench read 512 of 512 bits at every corner in 2,333 to 2,456 CPU-seconds a run, and supply_current at tt gave 45.4 uA (schematic, doc/cpu_time.rst). The shorter benches (read_access, retention, footed_ground) keep the logic as transistors.

Two settings go with it. Any XSPICE device makes ngspice use trtol=1 for the whole circuit, so the co-simulated decks set `set xtrtol=3` in .control (7 stopped on a too small time step again). The Icarus shim steps the Verilog in its timescale unit, so leoretain_ctrl.sv starts with `timescale 1ps / 1ps`.

Two other ways through were tried first and dropped. A Newton-limited build of the same model, with the five branch voltages of PSP103 passed through `$limit(..., "limitlog", 1.0)`, ran both benches to the end, but it is not the model that the sign-off loads. Shorter steps with the kit's model (`trtol=1`, `method=gear reltol=1e-4`, and `method=gear trtol=1`) did not stop on a time step but had not finished when the 30-minute limit of a run ended them. Where the kit's model finished, the limited model gave the same answers (read_access at tt, t_access 2.1191 against 2.1192 ns).
