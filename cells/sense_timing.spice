* Enable sequence of the sixteen sense amplifiers, one copy for the macro
.subckt sense_timing samp sae iso_b pre_b_latch tail_on head_b vdd_out vdd vss

* foot
* Every pull-down that is off in idle sits on this node, which samp or sae
* turns on, so in idle each leaks as a stack.
xfoot_samp foot samp vss vss sg13_lv_nmos w=0.5u l=0.13u          $ only the slow samp-phase edges go through it
xfoot_sae foot sae vss vss sg13_lv_nmos w=3u l=0.13u              $ carries the sae_b and fire_b edges together

* sae inverse
xsae_b_p sae_b sae vdd vdd sg13_lv_pmos w=2u l=0.13u              $ on in idle, so its width costs no leakage
xsae_b_n sae_b sae foot vss sg13_lv_nmos w=3u l=0.13u             $ drives the isolation pull-up's gate

* latch precharge gate line, high from samp until the tail is off
xpre_n_p1 pre_n_stack samp vdd vdd sg13_lv_pmos w=1u l=0.13u      $ on in idle
xpre_n_p2 pre_n tail_on pre_n_stack vdd sg13_lv_pmos w=1u l=0.13u  $ as above
xpre_n_n1 pre_n samp foot vss sg13_lv_nmos w=0.3u l=0.13u         $ light load, off over the foot in idle
xpre_n_n2 pre_n tail_on foot vss sg13_lv_nmos w=0.3u l=0.13u      $ as above
xpre_b_p pre_b_latch pre_n vdd vdd sg13_lv_pmos w=1.5u l=0.25u    $ off in idle, 0.25 um for its leakage; the isolation waits for this edge
xpre_b_n pre_b_latch pre_n vss vss sg13_lv_nmos w=1u l=0.13u      $ on in idle, turns the precharge back on after the tail

* isolation gate line, low only while samp is high, sae low and the precharge off
xiso_b_p1 iso_b samp vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ holds iso_b high in idle
xiso_b_p2 iso_b sae_b vdd vdd sg13_lv_pmos w=4u l=0.13u           $ turns 32 isolation gates and their line off at sae
xiso_b_p3 iso_b pre_b_latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ only keeps the gate a full NAND
xiso_b_n1 iso_b pre_b_latch iso_b_stack1 vss sg13_lv_nmos w=1u l=0.13u  $ samp leads sae by ns, so the isolation may open slowly
xiso_b_n2 iso_b_stack1 sae_b iso_b_stack2 vss sg13_lv_nmos w=1u l=0.13u  $ as above
xiso_b_n3 iso_b_stack2 samp foot vss sg13_lv_nmos w=1u l=0.13u    $ as above

* iso_done, high only once iso_b is close to vdd: two inverters, the first with a high threshold.
* Taken straight from iso_b, the tail came on while the isolation still conducted,
* and a stiff vref then held latch_ref up while rbl sagged.
xiso_n_p1 iso_n_stack pre_n vdd vdd sg13_lv_pmos w=1u l=0.18u     $ off in idle with xiso_n_p2, a stack for leakage
xiso_n_p2 iso_n iso_b iso_n_stack vdd sg13_lv_pmos w=1u l=0.18u   $ strong against xiso_n_n for a high threshold
xiso_n_n iso_n iso_b vss vss sg13_lv_nmos w=0.15u l=0.13u         $ weak, so that iso_n falls only once iso_b is near vdd
xiso_done_p iso_done iso_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u    $ on in idle
xiso_done_n iso_done iso_n foot vss sg13_lv_nmos w=0.5u l=0.13u   $ off over the foot in idle

* fire_b, low once sae is high and the isolation is off
xfire_b_p1 fire_b sae vdd vdd sg13_lv_pmos w=1u l=0.13u           $ turns the header and the tail driver off when sae falls
xfire_b_p2 fire_b iso_done vdd vdd sg13_lv_pmos w=0.5u l=0.13u    $ on in idle
xfire_b_n1 fire_b iso_done fire_b_stack vss sg13_lv_nmos w=3u l=0.13u  $ drives the header and the tail driver gates
xfire_b_n2 fire_b_stack sae foot vss sg13_lv_nmos w=3u l=0.13u    $ as above

* output header
* The tail driver and the 32 output PMOS hang from vdd_out, which sags in idle
* until the off header's current meets theirs.
xvdd_out vdd_out sae_b vdd vdd sg13_lv_pmos w=8u l=0.25u         $ 16 rising outputs and the tail line at once; 0.25 um has the least leakage for its drive

* tail gate line
xtail_on_p tail_on fire_b vdd_out vdd_out sg13_lv_pmos w=6u l=0.13u  $ 32 tail gates and their line
xtail_on_n tail_on fire_b vss vss sg13_lv_nmos w=1u l=0.13u       $ on in idle, cuts the tails as sae falls

* head gate line
* The head turns on one gate after the tail, so that it never conducts while
* the isolation is on, and turns off straight from sae, ahead of the tail.
xhead_b_p1 head_b tail_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u     $ on in idle
xhead_b_p2 head_b sae vdd vdd sg13_lv_pmos w=2u l=0.13u           $ turns 16 heads off first as sae falls
xhead_b_n1 head_b tail_on head_b_stack vss sg13_lv_nmos w=3u l=0.13u  $ 16 head gates and their line, a stack of two off devices in idle
xhead_b_n2 head_b_stack sae vss vss sg13_lv_nmos w=3u l=0.13u     $ as above
.ends
