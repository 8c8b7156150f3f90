# The whole-macro transient stopped on a too small time step

Every first whole-macro function run at tt stopped with "timestep too small" somewhere between 52 and 382 ns, during the first writes. The point moved with every change to the run (print step, reltol, trtol, a faster clock, gear against trapezoidal integration, small capacitors on the write driver's stack nodes, a reordered or shared write-driver stack, a stronger bench clock driver, rshunt), so none of them was a fix.

Cause: we saved every node of a failing run up to the failure. The replica row's bitline nets, whose contacts are left off in the array, connect only to the drains of the replica cells' access devices. Each time the replica word lines fall they are pulled to about -0.22 V, and the stacked pull-up nodes of the word-line drivers are pushed to about 1.41 V at a 1.2 V supply. Both are diffusions with no DC path but their junctions, and Newton's method fails on them at any time step.

Fix: the macro benches run with `.option method=gear gmin=1e-10` as well as KLU. A gmin of 100 pS gives these nodes a DC path. With it, the same 20-cycle run that stopped at 60 ns finished. The floating diffusions are real and stay in the netlist. gmin adds about 0.1 nA for each junction at full supply, which is small against the supply current but not against retention leakage, so the retention and footed-ground benches keep the default gmin.
