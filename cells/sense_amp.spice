* Latch sense amplifier with PMOS input isolation and its own enable sequence
.subckt sense_amp samp sae rbl vref q qb vdd vss

* sae inverse
xsae_b_p sae_b sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u               $ on in idle, so its width costs no leakage
xsae_b_n sae_b sae foot vss sg13_lv_nmos w=0.8u l=0.13u              $ first stage of the sae path, off over the foot in idle

* isolation gate, low only while samp is high and sae low
xiso_b_p1 iso_b samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u             $ holds iso_b high in idle, nothing to drive
xiso_b_p2 iso_b sae_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u            $ turns the isolation off, in parallel with an on device in idle
xiso_b_n1 iso_b samp iso_b_stack vss sg13_lv_nmos w=0.3u l=0.13u     $ samp leads sae by ns, minimum drive
xiso_b_n2 iso_b_stack sae_b foot vss sg13_lv_nmos w=0.3u l=0.13u     $ as above

* iso_done, high only once iso_b is close to vdd: two inverters, the first with a high threshold.
* Taken straight from iso_b, the tail came on while the isolation still conducted, and at fs_hot
* the stiff vref then held latch_ref up while rbl sagged, so a stored 1 could latch as 0.
xiso_n_p iso_n iso_b vdd vdd sg13_lv_pmos w=0.5u l=0.18u             $ strong against xiso_n_n for a high threshold; off in idle, 0.18 um cuts its leakage
xiso_n_n iso_n iso_b vss vss sg13_lv_nmos w=0.15u l=0.13u            $ weak, so that iso_n falls only once iso_b is near vdd
xiso_done_p iso_done iso_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ on in idle
xiso_done_n iso_done iso_n foot vss sg13_lv_nmos w=0.3u l=0.13u      $ off over the foot in idle

* fire_b, low once sae is high and the isolation is off
xfire_b_p1 fire_b sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ resets fire_b when sae falls, light load
xfire_b_p2 fire_b iso_done vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ as above
xfire_b_n1 fire_b iso_done fire_b_stack vss sg13_lv_nmos w=1u l=0.13u  $ drives the output header and the tail driver
xfire_b_n2 fire_b_stack sae foot vss sg13_lv_nmos w=1u l=0.13u       $ as above, keeps two devices off in idle

* foot
* The sae-path pull-downs and the tail share this foot. samp turns it on a few ns before sae,
* and sae holds it after samp falls, so in idle every pull-down leaks as a stack while the sae path sees one device.
xfoot_samp foot samp vss vss sg13_lv_nmos w=0.8u l=0.13u             $ carries the tail current, narrow enough to let the foot rise 0.1 V in idle
xfoot_sae foot sae vss vss sg13_lv_nmos w=0.3u l=0.13u               $ only holds the latch after samp falls

* output supply
* The tail driver and output PMOS sit in their own n-well on vdd_out, which sags about 0.2 V in idle.
* With that well on vdd their drain junctions alone leaked 0.5 nA at ff_hot.
xvdd_out vdd_out fire_b vdd vdd sg13_lv_pmos w=1u l=0.25u            $ 0.25 um trades idle leakage against the q rise at ss_cold

* tail gate
xtail_on_p tail_on fire_b vdd_out vdd_out sg13_lv_pmos w=0.8u l=0.13u  $ charges the tail gate and both precharge gates
xtail_on_n tail_on fire_b vss vss sg13_lv_nmos w=0.15u l=0.13u       $ the foot has already cut the tail when this acts

* head gate
* The head turns on one gate after the tail, so that it never conducts while the isolation is on,
* and turns off straight from sae, so that it is off before tail_on releases the precharge.
xhead_b_p1 head_b tail_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ on in idle, the head only has to follow the tail
xhead_b_p2 head_b sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ as above
xhead_b_n1 head_b tail_on head_b_stack vss sg13_lv_nmos w=0.3u l=0.13u  $ as above
xhead_b_n2 head_b_stack sae foot vss sg13_lv_nmos w=0.3u l=0.13u     $ as above

* input isolation
xiso_rbl rbl iso_b latch_rbl vdd sg13_lv_pmos w=0.3u l=0.25u         $ small gate: its channel charge kicks rbl down as it turns on, and vref far less
xiso_ref vref iso_b latch_ref vdd sg13_lv_pmos w=0.3u l=0.25u        $ the same size as xiso_rbl, so that both latch inputs see the same kick

* latch node precharge, on only while samp and tail_on are both low
xpre_rbl_1 pre_rbl samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ on in idle only, resets the node in 1.3 ns at ss_cold
xpre_rbl_2 latch_rbl tail_on pre_rbl vdd sg13_lv_pmos w=0.3u l=0.13u  $ as above
xpre_ref_1 pre_ref samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ as above
xpre_ref_2 latch_ref tail_on pre_ref vdd sg13_lv_pmos w=0.3u l=0.13u  $ as above

* latch
xhead head_node head_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           $ feeds only the latch PMOS, off with Vds near 0 in idle
xlatch_p_rbl latch_rbl latch_ref head_node vdd sg13_lv_pmos w=0.5u l=0.13u   $ restores the high node, small to keep the node light
xlatch_p_ref latch_ref latch_rbl head_node vdd sg13_lv_pmos w=0.5u l=0.13u   $ as above
xlatch_n_rbl latch_rbl latch_ref tail_node vss sg13_lv_nmos w=1.6u l=0.3u    $ 0.48 um2 sets the offset, 0.3 um keeps the threshold low
xlatch_n_ref latch_ref latch_rbl tail_node vss sg13_lv_nmos w=1.6u l=0.3u    $ as above
xtail tail_node tail_on foot vss sg13_lv_nmos w=0.8u l=0.13u         $ in series with the foot, off over it in idle

* outputs, q from the vref side
xq_p q latch_ref vdd_out vdd_out sg13_lv_pmos w=1.5u l=0.13u         $ 14 fF load, leakage is cut by the output header
xq_n q latch_ref vss vss sg13_lv_nmos w=0.15u l=0.13u                $ only holds q low, weak to raise the switching point
xqb_p qb latch_rbl vdd_out vdd_out sg13_lv_pmos w=1.5u l=0.13u       $ same as q
xqb_n qb latch_rbl vss vss sg13_lv_nmos w=0.15u l=0.13u              $ same as q
.ends
