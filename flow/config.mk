# Stock ORFS flow on leoretain_ctrl, ihp-sg13g2

LEORETAIN_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LEORETAIN_ROOT := $(abspath $(LEORETAIN_FLOW)/..)

export DESIGN_NAME     = leoretain_ctrl
export DESIGN_NICKNAME = leoretain_ctrl
export PLATFORM        = ihp-sg13g2

# design
export VERILOG_FILES      = $(LEORETAIN_ROOT)/rtl/leoretain_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LEORETAIN_FLOW)/constraint.sdc
export LEORETAIN_SDC      = $(LEORETAIN_FLOW)/constraint.sdc

# Delay cells can pass for buffers, so neither abc nor the resizer may pick
# them. The rest are the platform's own list and the scan flops.
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 \
                        sg13g2_dlygate* sg13g2_sdf*

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid, so we lay our own.
export MAKE_TRACKS   = $(LEORETAIN_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LEORETAIN_FLOW)/fastroute.tcl

# Ports that face the analog blocks must see the RTL's own kit cell, not a
# buffer of the flow's choosing.
export DONT_BUFFER_PORTS = 1

# kept cells
export PRE_FLOORPLAN_TCL = $(LEORETAIN_FLOW)/keep_cells.tcl
export POST_RESIZE_TCL   = $(LEORETAIN_FLOW)/keep_cells.tcl

# Timing-driven placement and the resizer's buffer removal would take out
# the kit buffers and delay cells that are not dont_touch yet.
export GPL_TIMING_DRIVEN   = 0
export SKIP_BUFFER_REMOVAL = 1

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
# The SDC is read again once the tree is built, so that the port budgets
# count from the registers' clock arrival, and only then is timing repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LEORETAIN_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# seed and cores
export OR_SEED   = 42
export NUM_CORES = 2
