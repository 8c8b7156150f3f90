# A stored 1 latched as 0 at fs_hot

The function bench by hand at fs_hot with a Newton-limited build of PSP103 (an own check that has since been removed, schematic) read 504 of 512 bits: in one read, every column that held a 1 gave 0, while the columns that held 0 were right. With the word-line gap fixed (doc/failures/wl-precharge-gap-thin.md) the same run read 488 bits, with three such reads, at other words. Every failing read was a whole word of ones read as zeros, and which read failed moved from run to run.

Cause: a run of the first 345 ns at fs_hot that saved the sense amplifier of column 0 showed rbl 117 mV above vref at the moment sae rose, the right sign, and then the latch falling the wrong way. The tail's gate was driven from fire_b, which fell as soon as iso_b passed an NMOS threshold. At fs_hot, with slow PMOS and fast NMOS, iso_b was at 0.5 V of 1.08 V when the tail began to conduct, so the isolation devices still conducted: the stiff vref held latch_ref up while the charge of latch_rbl and rbl was drawn down, which pulls the latch towards 0 against the input. How far the two overlapped, and so the answer, then depended on a few picoseconds, and the simulator's time step across the decision was 0.26 ns. The same 340 ns run with `.option trtol=1`, which took steps of 30 to 40 ps there, read that word right, in 1,139 CPU-seconds against 662, and so did one with a largest step of 50 ps (1,122 CPU-seconds): the wrong answer needed both the overlap and the coarse step, and the overlap is the part that the circuit owns.

Fix: fire_b now waits for iso_done, iso_b through two inverters, the first with a high threshold (a 0.5/0.18 um PMOS against a 0.15/0.13 um NMOS), so that the tail turns on only once iso_b is close to vdd and the isolation is off. The second inverter's NMOS sits on the sense amplifier's foot, which is off in idle. With it, the function bench by hand read 512 of 512 bits at fs_hot and at tt, with the least word-line gap 0.669 and 0.555 ns. The tail's later start lengthened read access at ss_cold from 2.760 to 2.900 ns (`signoff sim signoff/leoretain.toml read_access --corner ss_cold`), and the two inverters raised the sense amplifiers' share of retention at ff_hot from 96 to 147 nA.
