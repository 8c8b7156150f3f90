# The whole-macro transients stop on a too small time step

Every whole-macro transient with switching accesses stops with "timestep too small" at a point that moves from run to run. The first function runs at tt stopped between 52 and 382 ns, during the first writes. With the design as it stands, `signoff sim signoff/leoretain.toml function --corner tt` stopped at 64.6 ns (trouble with node "ret") and `signoff sim signoff/leoretain.toml supply_current --corner tt` at 120.8 ns (trouble with node "clk"). In the CI run of the finished design the two stopped at 77.7 and 142.7 ns, and the function bench stopped between 65.9 and 89.7 ns at the other corners. The node that ngspice names is only the first node of the matrix, a stimulus source.

What did not fix it: every change to the run moved the failure point and none removed it. We tried a finer print step, reltol, trtol 14 and 20, abstol, vntol, gmin, rshunt, tmax, gear against trapezoidal integration, a faster clock, a stronger bench clock driver, small capacitors on the write driver's stack nodes, a reordered or shared write-driver stack, and the replica row's bitline nets tied to the precharge. An earlier version of this note put the failure on those floating replica bitlines and fixed it with gmin; a longer run failed with that fix in place, so it was withdrawn, and the decks now set only `.option klu`.

Cause: we followed the Newton iterations of a failing step. At a busy switching edge, with about 20 flip-flops and their word-line and bitline loads moving at once while the step grows, one iterate runs a node voltage away to between 1e4 and 1e8 V. The kit's PSP103 model, compiled with OpenVAF into psp103.osdi, does no limiting of its branch voltages between iterations (the `$limit` of Verilog-A is not used in the kit's source), so it evaluates its junction model at that voltage and returns NaN. ngspice then cuts the step and starts again from the NaN iterate, because OSDI devices have no state of their own to predict from, and every smaller step fails the same way. The failure point is chaotic: it depends on the exact sequence of step sizes, which is why every option moved it.

Fix: none inside the sign-off, which loads the kit's psp103.osdi. Two ways through were found:

- A Newton-limited build of the same model. owncheck/psp103_newton_limiting.patch passes the five branch voltages of PSP103 (Vgs, Vds, Vsb and both junctions) through `$limit(..., "limitlog", 1.0)`, which compresses a step of more than 1 V logarithmically, much as SPICE's built-in MOS models limit theirs, and leaves the initial-condition solution unlimited. The converged solution is unchanged, because the limiting acts only on steps between iterates. With the limited model, both whole-macro benches run to the end at tt (figures in the README, run by `make -C owncheck`).
- Shorter steps with the kit's model. Three `signoff sim` runs of the function bench at tt with `.option klu` and, in turn, `trtol=1`, `method=gear reltol=1e-4` (the usual advice for this kit's time-step failures) and `method=gear trtol=1` did not stop on a time step, but none had finished when the sign-off's 30-minute limit for a run ended them. They do not remove the cause and they cost more CPU time than the limited model.

The limited model gives the same answers where the kit's model finishes. The read_access bench at tt, run by `signoff sim` with the kit's model and then by hand on the same deck with the limited model, gave t_access 2.1191 against 2.1192 ns, t_sae 1.6683 against 1.6684 ns and vref minus rbl at sae -121.52 against -121.50 mV.

The function and supply_current rows stay on signoff/pending under a reason that starts with 'tool:', and `make -C owncheck` stands in for them in CI. The sign-off's own model is not replaced.
