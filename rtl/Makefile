# leoretain_ctrl synthesis and SPICE netlist

PDK_ROOT ?= /opt/pdk
BUILD    := ../build/logic
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON   ?= python3

all: $(BUILD)/leoretain_ctrl.spice

$(BUILD)/leoretain_ctrl.v: leoretain_ctrl.sv synth.tcl | $(BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(BUILD) yosys -q -l $(BUILD)/synth.log -c synth.tcl

$(BUILD)/leoretain_ctrl.spice: $(BUILD)/leoretain_ctrl.v verilog_to_spice.py
	$(PYTHON) verilog_to_spice.py $< $(CELLS) $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

.PHONY: all clean
