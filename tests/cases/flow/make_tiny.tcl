# Tiny block for the slack.tcl tests, its kit cells set dont_touch
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_verilog $::env(TINY_NETLIST)
link_design leoretain_ctrl

foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "*u_*" [$inst getName]] && [$inst getName] != "u_clk_inv" } {
    $inst setDoNotTouch 1
  }
}

write_db $::env(TINY_ODB)
