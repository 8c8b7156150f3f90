* bitline precharge and equaliser for one column, on while pre_b is low
.subckt precharge pre_b bl blb rbl vdd
xpbl bl pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ restores a fully written bitline (about 15 fF) in under 1 ns at ss_cold
xpblb blb pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ same as xpbl
xeq bl pre_b blb vdd sg13_lv_pmos w=0.3u l=0.13u      $ equaliser, only evens out what the two chargers leave
xprbl rbl pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ rbl can fall to ground in a long read
.ends
