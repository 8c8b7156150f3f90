# A 10 ps print step made the logic run seven times slower

The first standalone ngspice run of the synthesised logic (reset, one write, one read, 150 ns at tt) used `tran 10p 150n` and took about 9 CPU-minutes. ngspice never takes an internal step longer than the print step, so the run was held to 10 ps even while the logic was idle, which gave about 15,000 time points of 2,100 PSP devices.

With `tran 100p 150n` the same run takes about 80 CPU-seconds at tt (1,790 time points), and every delay that we measure on it moved by 50 ps or less. A reltol of 1e-4 changed them by less than 40 ps and cost 1.8 times the CPU time, so the default reltol is kept for the logic. Benches that include the logic should use a print step of 100 ps or more and leave the step control to the truncation error.
