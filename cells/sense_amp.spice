* Latch sense amplifier for one column, gate lines and output supply from sense_timing
.subckt sense_amp iso_b pre_b_latch tail_on head_b rbl vref q qb vdd_out vdd vss

* input isolation
xiso_rbl rbl iso_b latch_rbl vdd sg13_lv_pmos w=0.3u l=0.25u         $ small gate: its channel charge kicks rbl down as it turns on, and vref far less
xiso_ref vref iso_b latch_ref vdd sg13_lv_pmos w=0.3u l=0.25u        $ the same size as xiso_rbl, so that both latch inputs see the same kick

* latch node precharge, on in idle and retention
xpre_rbl latch_rbl pre_b_latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ on with Vds near 0 in idle, resets the node well within the low phase
xpre_ref latch_ref pre_b_latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ as xpre_rbl

* latch
xhead head_node head_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ feeds only the latch PMOS, off with Vds near 0 in idle
xlatch_p_rbl latch_rbl latch_ref head_node vdd sg13_lv_pmos w=0.5u l=0.13u   $ restores the high node, small to keep the node light
xlatch_p_ref latch_ref latch_rbl head_node vdd sg13_lv_pmos w=0.5u l=0.13u   $ as above
xlatch_n_rbl latch_rbl latch_ref tail_node vss sg13_lv_nmos w=1.6u l=0.3u    $ 0.48 um2 sets the offset, 0.3 um keeps the threshold low
xlatch_n_ref latch_ref latch_rbl tail_node vss sg13_lv_nmos w=1.6u l=0.3u    $ as above

* tail, two devices in series
* The latch nodes sit at vdd in idle and pull tail_node up through the latch
* NMOS, so a single tail would leak with its full drain voltage.
xtail tail_node tail_on tail_stack vss sg13_lv_nmos w=0.8u l=0.13u   $ the pair has the drive of the first cut's tail and foot
xtail_stack tail_stack tail_on vss vss sg13_lv_nmos w=0.8u l=0.13u   $ as xtail

* outputs, q from the vref side, qb loaded alike in the macro
xq_p q latch_ref vdd_out vdd_out sg13_lv_pmos w=1.5u l=0.13u         $ 14 fF load, leakage is cut by the shared output header
xq_n q latch_ref vss vss sg13_lv_nmos w=0.15u l=0.13u                $ only holds q low, weak to raise the switching point
xqb_p qb latch_rbl vdd_out vdd_out sg13_lv_pmos w=1.5u l=0.13u       $ same as q
xqb_n qb latch_rbl vss vss sg13_lv_nmos w=0.15u l=0.13u              $ same as q
.ends
