* word-line driver for one row, write and read word lines
.subckt wl_driver wen_row ren_row wwl rwl vdd vss

* write word line
xwp1 wwl_n wen_row vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ first stage, on in idle (wen_row low), drives only the pull-up gates
xwn1 wwl_n wen_row wx vss sg13_lv_nmos w=0.5u l=0.13u   $ stacked pair, off in retention
xwn2 wx wen_row vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xwn1
xwp2 wwl wwl_n wp vdd sg13_lv_pmos w=2u l=0.5u          $ stacked long pull-up, about 1 nA off at ff_hot, a write has the whole phase
xwp3 wp wwl_n vdd vdd sg13_lv_pmos w=2u l=0.5u   $ as xwp2
xwn3 wwl wwl_n vss vss sg13_lv_nmos w=1u l=0.13u        $ holds the row low, gate from the ungated first stage

* read word line
xrp1 rwl_n ren_row vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ as xwp1
xrn1 rwl_n ren_row rx vss sg13_lv_nmos w=0.5u l=0.13u   $ as xwn1
xrn2 rx ren_row vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xwn1
xrp2 rwl rwl_n rp vdd sg13_lv_pmos w=2u l=0.18u         $ stacked pull-up, 0.18 um leaks a third of 0.13 um
xrp3 rp rwl_n vdd vdd sg13_lv_pmos w=2u l=0.18u         $ pair drives about 20 fF of row in 0.2 ns at tt
xrn3 rwl rwl_n vss vss sg13_lv_nmos w=1u l=0.13u   $ as xwn3
.ends
