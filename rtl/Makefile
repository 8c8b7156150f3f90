# leoretain_ctrl synthesis, SPICE netlists and the Icarus build of its core

PDK_ROOT ?= /opt/pdk
BUILD    := ../build/logic
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
YOSYS    := TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(BUILD) yosys -q

all: $(BUILD)/leoretain_ctrl.spice $(BUILD)/leoretain_ctrl_cosim.spice $(BUILD)/leoretain_ctrl_core.vvp

# every cell as transistors
$(BUILD)/leoretain_ctrl.v: leoretain_ctrl.sv synth.tcl | $(BUILD)
	$(YOSYS) -l $(BUILD)/synth.log -c synth.tcl

$(BUILD)/leoretain_ctrl.spice: $(BUILD)/leoretain_ctrl.v verilog_to_spice.py
	$(PYTHON) verilog_to_spice.py $< $(CELLS) $@

# the core in Icarus through d_cosim, the kit cells of the top level as transistors.
# signoff puts the project's root in place of $ROOT.
$(BUILD)/leoretain_ctrl_top.v $(BUILD)/leoretain_ctrl_core_ports.v &: leoretain_ctrl.sv cosim_top.tcl | $(BUILD)
	$(YOSYS) -l $(BUILD)/cosim_top.log -c cosim_top.tcl

$(BUILD)/leoretain_ctrl_cosim.spice: $(BUILD)/leoretain_ctrl_top.v $(BUILD)/leoretain_ctrl_core_ports.v verilog_to_spice.py
	$(PYTHON) verilog_to_spice.py $< $(CELLS) $@ --cosim $(BUILD)/leoretain_ctrl_core_ports.v '$$ROOT/build/logic/leoretain_ctrl_core.vvp'

$(BUILD)/leoretain_ctrl_core.vvp: leoretain_ctrl.sv | $(BUILD)
	iverilog -g2012 -s leoretain_ctrl_core -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

.PHONY: all clean
