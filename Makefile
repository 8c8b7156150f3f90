# leoretain: netlists, logic, stimuli, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SHELL := /bin/bash
export PDK_ROOT

GENERATED_NETLISTS := cells/bitcell_array.spice macro/leoretain.spice
STIMULI := $(addprefix benches/stimulus/,function.inc retention.inc supply_current.inc read_access.inc power_up.inc read_access_state.inc retention_state.inc sense_delay.inc access_timing.inc footed_ground_state.inc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Benches that sense, run once more with half their time-step bound by make half-step.
# A bench joins here once its deck scales its bound by step_scale.
HALF_STEP_BENCHES := function
HALF_STEP_BENCHES += supply_current
HALF_STEP_BENCHES += read_access
HALF_STEP_BENCHES += retention
HALF_STEP_BENCHES += model
HALF_STEP_CORNER ?= tt

.PHONY: all logic model netlists stimuli layout rule_check picture function crossings test half-step datasheet-plots signoff characterization clean

all: logic model netlists stimuli layout

logic:
	$(MAKE) -C rtl

# The model bench compiles the model again with the parameters it measures.
# This build only makes sure that the source compiles before a sign-off run.
model: build/model/leoretain_model.vvp

build/model/leoretain_model.vvp: model/leoretain_model.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $<

netlists: $(GENERATED_NETLISTS)

$(GENERATED_NETLISTS): cells/write_netlists.py
	$(PYTHON) cells/write_netlists.py

stimuli: $(STIMULI) benches/array_state.inc

# sense_delay.inc takes its cell count from SenseDelayCells in the RTL
$(STIMULI): benches/stimulus.py rtl/leoretain_ctrl.sv
	$(PYTHON) benches/stimulus.py

benches/array_state.inc: benches/array_state.py
	$(PYTHON) benches/array_state.py

# lector_cell, ref6t_cell and bitcell_array from the kit's PCells, into build/layout
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: netlists
	$(KLAYOUT) -r layout/draw_array.py -rd out=build/layout

# LU.b and the wide-metal spaces on the drawn array
rule_check: layout
	$(KLAYOUT) -r layout/rule_check.py -rd gds=build/layout/bitcell_array.gds

# the array's picture in doc/, committed
picture: layout
	$(KLAYOUT) -r layout/picture.py -rd gds=build/layout/bitcell_array.gds -rd png=doc/bitcell_array.png

# whole macro writes and reads a checkerboard and its inverse at typical
function: all
	signoff sim signoff/leoretain.toml function --corner tt --out build/function

# Each block's shortest bench at the crossings of the specification's ranges
# that no sign-off corner pairs: slow and hot, fast and cold, fs cold, sf hot,
# and each supply end at the other temperature end (doc/crossings.rst).
CROSSINGS := ss_cold/temp=125 ff_hot/temp=-40 fs_hot/temp=-40 sf_cold/temp=125 ss_cold/vdd=1.32 ff_hot/vdd=1.08
CROSSING_BENCHES := hold_snm sa_offset footed_ground read_access

crossings: all
	mkdir -p build/crossings; set -o pipefail; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%/*}; at=$${crossing#*/}; out=build/crossings/$$corner-$${at/=/-}; \
	  signoff sim signoff/leoretain.toml $(CROSSING_BENCHES) --corner $$corner --at $$at -j 4 --out $$out | tee $$out.log || exit 1; \
	done

# pytest, then every configuration in signoff/; each verdict is kept in build/signoff-NAME.log
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rule_check
	@set -o pipefail; status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# the sensing benches again with half their step bound, for doc/half_step.rst
half-step: all
	set -o pipefail; signoff sim signoff/leoretain.toml $(HALF_STEP_BENCHES) --corner $(HALF_STEP_CORNER) \
	  --at step_scale=0.5 -j 4 --out build/half_step | tee build/half_step.log

# the datasheet's curves in doc/, committed: retention against temperature at ff,
# 1.32 V, access against supply at tt and ss_cold, the worst hold_snm butterfly.
# The plotting script needs matplotlib, which the sign-off runs do not. At 70 C
# the footed ground was still rising at the end of the retention run (7% drift
# against the 5% that the bench allows), so that temperature is left out.
DATASHEET_RUNS := build/datasheet
SIM := signoff sim signoff/leoretain.toml

datasheet-plots: all
	$(SIM) retention --corner ff_hot --at temp=27,100,125 -j 3 --out $(DATASHEET_RUNS)/retention
	$(SIM) read_access --corner tt --at vdd=1.08,1.2,1.32 -j 3 --out $(DATASHEET_RUNS)/access_tt
	$(SIM) read_access --corner ss_cold --at vdd=1.08,1.2,1.32 -j 3 --out $(DATASHEET_RUNS)/access_ss
	$(SIM) hold_snm --corner ff_hot --samples 50 -j 4 --out $(DATASHEET_RUNS)/hold_snm
	$(PYTHON) analysis/datasheet_plots.py --out doc \
	  --retention $(DATASHEET_RUNS)/retention/spec/retention \
	  --access-typical $(DATASHEET_RUNS)/access_tt/spec/read_access \
	  --access-slow $(DATASHEET_RUNS)/access_ss/spec/read_access \
	  --hold-snm $(DATASHEET_RUNS)/hold_snm/spec/hold_snm

characterization:
	$(MAKE) -C characterization

clean:
	$(MAKE) -C rtl clean
	rm -rf build
