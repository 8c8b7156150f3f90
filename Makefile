# leoretain: netlists, logic, stimuli, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

GENERATED_NETLISTS := cells/bitcell_array.spice macro/leoretain.spice
STIMULI := $(addprefix benches/stimulus/,function.inc retention.inc supply_current.inc read_access.inc power_up.inc read_access_state.inc retention_state.inc retention_high.inc)

.PHONY: all logic netlists stimuli function test signoff characterization clean

all: logic netlists stimuli

logic:
	$(MAKE) -C rtl

netlists: $(GENERATED_NETLISTS)

$(GENERATED_NETLISTS): cells/write_netlists.py
	$(PYTHON) cells/write_netlists.py

stimuli: $(STIMULI)

$(STIMULI): benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# whole macro writes and reads a checkerboard and its inverse at typical. The sign-off's
# own run of this bench stops on a too small time step with the kit's PSP103 build
# (a 'tool:' row in signoff/pending), so this runs the same deck with the Newton-limited build
function: all
	$(MAKE) -C owncheck function_tt PYTHON=$(PYTHON)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/leoretain.toml

characterization:
	$(MAKE) -C characterization

clean:
	$(MAKE) -C rtl clean
	$(MAKE) -C owncheck clean
	rm -rf build
