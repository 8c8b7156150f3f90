# leoretain_ctrl for the co-simulated benches: the kit cells of the top level
# as in synth.tcl, and leoretain_ctrl_core left as a black box for Icarus
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(LOGIC_BUILD)

# read
read_liberty -lib $lib
read_slang leoretain_ctrl.sv --top leoretain_ctrl --blackboxed-module leoretain_ctrl_core
hierarchy -check -top leoretain_ctrl

# The top level is only kit cells, so it needs no mapping. The same clean-up
# as in synth.tcl leaves no buffer here that the flat netlist lacks.
yosys proc
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

# checks
check -assert
select -assert-none leoretain_ctrl/t:\$*

write_verilog -noattr -noexpr -nohex -nodec $out/leoretain_ctrl_top.v
select =leoretain_ctrl_core
write_verilog -noattr -noexpr -nohex -nodec -blackboxes -selected $out/leoretain_ctrl_core_ports.v
