* LECTOR bit cell, differential NMOS write port, decoupled two-device read port
.subckt lector_cell wwl rwl bl blb rbl vdd vss sub
* vss is the footed array ground, sub the substrate under every NMOS.
* Bodies stay on sub so that a lifted vss back-biases the cell in retention.

* left inverter, drives q from qb
xpu_l x1_l qb vdd vdd sg13_lv_pmos w=0.15u l=1.0u     $ long pull-up, 0.24 nA off at ff_hot against 2.8 nA at 0.13 um
xlp_l q x2_l x1_l vdd sg13_lv_pmos w=0.3u l=0.5u     $ PMOS LCT; the long channel's lower threshold restores a just-written high node within the cycle
xln_l q x1_l x2_l sub sg13_lv_nmos w=0.3u l=0.13u     $ NMOS LCT, as wide as the pull-down: at 0.15 um the hold noise margin fell to 79.9 mV at ff_hot
xpd_l x2_l qb vss sub sg13_lv_nmos w=0.3u l=0.13u     $ 0.3 um leaks as little as 0.15 um (narrow-width effect) and drives twice as hard

* right inverter, drives qb from q
xpu_r x1_r q vdd vdd sg13_lv_pmos w=0.15u l=1.0u   $ mirror of the left half
xlp_r qb x2_r x1_r vdd sg13_lv_pmos w=0.3u l=0.5u    $ mirror of the left half
xln_r qb x1_r x2_r sub sg13_lv_nmos w=0.3u l=0.13u   $ mirror of the left half
xpd_r x2_r q vss sub sg13_lv_nmos w=0.3u l=0.13u   $ mirror of the left half

* write port
xaw_l bl wwl q sub sg13_lv_nmos w=0.3u l=0.13u        $ overpowers the long pull-up and its LCT by far
xaw_r blb wwl qb sub sg13_lv_nmos w=0.3u l=0.13u   $ mirror of the left half

* read port, rbl falls when q is 0
xar rbl rwl rx sub sg13_lv_nmos w=0.3u l=0.13u        $ read access, sized with the data device for 1 ns rbl development at ss_cold
xdr rx qb vss sub sg13_lv_nmos w=0.3u l=0.13u         $ read data device, gated by qb so that rbl high reads a 1
.ends
