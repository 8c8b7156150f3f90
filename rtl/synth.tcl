# leoretain_ctrl to sg13g2_stdcell
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(LOGIC_BUILD)

# Delay cells can pass for buffers, so abc must never pick them. The rest are
# the kit flow's own exclusions.
set dont_use {sg13g2_dlygate* sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2 sg13g2_sdf*}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# read
read_liberty -lib $lib
read_slang leoretain_ctrl.sv --top leoretain_ctrl
hierarchy -check -top leoretain_ctrl

# generic synthesis
synth -top leoretain_ctrl -flatten
select -assert-none t:\$_DLATCH* t:\$_SR_* t:\$dlatch t:\$sr

# map to the kit
dfflibmap -liberty $lib {*}$dont_use_args
abc -liberty $lib {*}$dont_use_args
opt_clean -purge

# constants and port aliases
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

# checks
check -assert
select -assert-none t:\$*
tee -o $out/leoretain_ctrl.stat stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/leoretain_ctrl.v
