# Names of the kit cells that drive or read the analog blocks

# u_clk_inv is left out. The tree builder replaces it with a clone beside
# every falling-edge register, so the end toggle and dout get their own clock
# edges, which the propagated-clock hold check covers.
proc kit_cell_name { name } {
  if { $name == "u_clk_inv" } {
    return 0
  }
  return [regexp {^(u_[a-z_]+|g_[a-z_]+\\?\[[0-9]+\\?\]\.u_[a-z_]+)$} $name]
}

# 16 sa_q loads, three loop cells, two phase gates, 32 row and 32 data
# gates, two replica gates, four delay cells, five buffers
set kit_cell_count 96
