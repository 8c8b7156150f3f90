# leoretain: netlists, logic, stimuli, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

GENERATED_NETLISTS := cells/bitcell_array.spice macro/leoretain.spice
STIMULI := $(addprefix benches/stimulus/,function.inc retention.inc supply_current.inc read_access.inc power_up.inc read_access_state.inc retention_state.inc sense_delay.inc access_timing.inc footed_ground_state.inc)

.PHONY: all logic netlists stimuli function crossings test signoff characterization clean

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

# footed ground at sf, 1.08 V, 125 C, a crossing of the specification's ranges that
# no sign-off corner covers (doc/crossings.rst)
crossings: all
	signoff sim signoff/leoretain.toml footed_ground --corner sf_cold --at temp=125 --out build/crossings

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/leoretain.toml

characterization:
	$(MAKE) -C characterization

clean:
	$(MAKE) -C rtl clean
	$(MAKE) -C owncheck clean
	rm -rf build
