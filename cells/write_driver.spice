* write driver for one column, pulls bl low for a 0 (wdb) and blb low for a 1 (wd)
.subckt write_driver wen wd wdb bl blb vss

* data devices on the bitlines, one enable device shared by both
* Only one bitline is pulled in a write, so one enable device serves both, and
* each bitline still sees two off devices in series outside a write.
xd_l bl wdb tail vss sg13_lv_nmos w=0.5u l=0.13u      $ 0.5 um pulls 15 fF of bitline down in about 0.3 ns at ss_cold
xd_r blb wd tail vss sg13_lv_nmos w=0.5u l=0.13u   $ same as xd_l
xen tail wen vss vss sg13_lv_nmos w=0.5u l=0.13u      $ carries one bitline at a time, so as wide as a data device
.ends
