* Read path of a small logic netlist for tests/test_model_figures.py, no sae buffer
.subckt leoretain_ctrl read_phase pre_fb ren_row_0 ren_row_1 rep_ren samp sae pre_b vddd vss
xtie n_tie vddd vss sg13g2_tiehi
xu_pre_ready pre_ready pre_fb vddd vss sg13g2_dlygate4sd3_1
xu_read_go read_go read_phase pre_ready vddd vss sg13g2_and2_2
xg_row_0_u_ren ren_row_0 read_go row_select_0 vddd vss sg13g2_and2_1
xg_row_1_u_ren ren_row_1 read_go row_select_1 vddd vss sg13g2_and2_1
xu_rep_ren rep_ren read_go n_tie vddd vss sg13g2_and2_1
xg_sense_delay_0_u_cell sense_delay_1 read_go vddd vss sg13g2_dlygate4sd3_1
xg_sense_delay_1_u_cell sense_delay_2 sense_delay_1 vddd vss sg13g2_dlygate4sd3_1
xu_samp_buf samp read_go vddd vss sg13g2_buf_4
xu_pre_b_buf pre_b precharge_off vddd vss sg13g2_buf_4
.ends
