# leoretain_ctrl at 50 MHz
current_design leoretain_ctrl

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets count from the mean clock arrival at the registers once the
# tree is built (set ::clock_tree_built 1 before this file is read), and from
# the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# port groups
set logic_inputs  [get_ports {ce we addr[*] din[*]}]
set async_inputs  [get_ports {rst_n ret}]
set loop_inputs   [get_ports {pre_fb rep_wwl rep_rwl}]
set sense_inputs  [get_ports {sa_q[*]}]
set column_lines  [get_ports {pre_b wen samp sae foot}]
set controls      [get_ports {pre_b wen wd[*] wdb[*] samp foot wen_row[*] ren_row[*] rep_wen rep_ren}]
set analog_outputs [concat $controls [get_ports sae]]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# Each of these crosses all sixteen columns (12.5 fF of wire in the macro
# netlist) and drives a gate in every column, so we load it with 50 fF.
set_load 0.05 $column_lines

# logic inputs and dout
set_input_delay {*}$outside -max 4.0 $logic_inputs
set_input_delay {*}$outside -min 0.0 $logic_inputs
set_output_delay {*}$outside -max 4.0 [get_ports {dout[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {dout[*]}]

# Reset and retention are asynchronous. rst_n only reaches the two-stage
# synchroniser, and ret sets the guard register at once while its release is
# retimed by the next rising edge. We keep a bound on both and drop the hold
# check, which has no meaning for an asynchronous edge.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# sa_q is budgeted to settle 8.5 ns after the rising edge, 1.5 ns before the
# data-out register takes it at the falling edge. The clock-to-pre_b and
# pre_fb-to-ren_row delays below and the read access from ren_row must fit
# in it, with the time pre_b takes to reach the far end of the columns.
set_input_delay {*}$outside -max 8.5 $sense_inputs

# sa_q only moves once sae has fallen, and sae falls after the falling edge
# through the clock inverter, the end toggle, u_read_go and four delay cells.
# We count 1.0 ns of that chain against the hold check of the data-out
# register, and slack.tcl measures the routed chain so that the run fails if
# it is shorter at either corner.
set_input_delay {*}$outside -min 1.0 -clock_fall -add_delay $sense_inputs

# The controls to the analog blocks have no register at the far end. The
# macro benches time their order in SPICE with these cells as transistors,
# so here we only cap the delay from the clock port through the tree, gates
# and wires. sae comes after the four delay cells, and 6.5 ns leaves the
# latch time to resolve before the 8.5 ns of the sa_q budget. These ports
# count from the clock port, not the registers, because the caps include the
# tree.
set_output_delay 0.0 -clock clk $analog_outputs
set_max_delay 4.0 -from [get_clocks clk] -to $controls
set_max_delay 6.5 -from [get_clocks clk] -to [get_ports sae]

# pre_fb and the replica word lines close self-timed loops through the
# analog blocks (pre_b out and pre_fb back, rep_wen or rep_ren out and
# rep_wwl or rep_rwl back). The access_timing bench holds their order, so we
# cap each pass through the logic and drop the hold check. They are clocked
# at 0 ns only so that every port has a clock, and the caps replace the cycle.
set_input_delay 0.0 -clock clk $loop_inputs
set_max_delay 2.0 -from $loop_inputs -to $controls
set_max_delay 4.5 -from $loop_inputs -to [get_ports sae]
set_false_path -hold -from $loop_inputs
