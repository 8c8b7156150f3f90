# Exact delays for the tiny block, so that slack.tcl has known answers
create_clock -name clk -period 20.0 [get_ports clk]
source /opt/signoff/sdc.tcl
set_input_delay -max 8.0 -clock clk [get_ports sa_q]
set_input_delay -min 0.5 -clock clk -clock_fall -add_delay [get_ports sa_q]

# cell delays and checks
set_assigned_delay -cell -from [get_pins u_clk_inv/A] -to [get_pins u_clk_inv/Y] 0.1
foreach register {end_toggle dout_reg} {
  set_assigned_delay -cell -from [get_pins $register/CLK] -to [get_pins $register/Q] 0.3
  set_assigned_check -setup -from [get_pins $register/CLK] -to [get_pins $register/D] 0.2
  set_assigned_check -hold -from [get_pins $register/CLK] -to [get_pins $register/D] 0.05
}
foreach cell {g_sense_delay[0].u_cell g_sense_delay[1].u_cell} {
  set_assigned_delay -cell -from [get_pins $cell/A] -to [get_pins $cell/X] 0.5
}
set_assigned_delay -cell -from [get_pins u_sae_buf/A] -to [get_pins u_sae_buf/X] 0.2
