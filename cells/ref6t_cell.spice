* plain 6T reference cell, same pull-up, pull-down and access sizes as lector_cell
.subckt ref6t_cell wwl bl blb vdd vss
xpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=1.0u   $ the sizes of lector_cell, so that the ratio compares like with like
xpd_l q qb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as lector_cell
xpu_r qb q vdd vdd sg13_lv_pmos w=0.15u l=1.0u   $ as lector_cell
xpd_r qb q vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as lector_cell
xaw_l bl wwl q vss sg13_lv_nmos w=0.3u l=0.13u   $ as lector_cell
xaw_r blb wwl qb vss sg13_lv_nmos w=0.3u l=0.13u   $ as lector_cell
.ends
