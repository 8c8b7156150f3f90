# leoretain: netlists, logic, stimuli, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PDK_ROOT

GENERATED_NETLISTS := cells/bitcell_array.spice macro/leoretain.spice
STIMULI := $(addprefix benches/stimulus/,function.inc retention.inc supply_current.inc read_access.inc power_up.inc read_access_state.inc retention_state.inc retention_high.inc)

.PHONY: all logic netlists stimuli layout rule_check picture function test signoff characterization clean

all: logic netlists stimuli layout

logic:
	$(MAKE) -C rtl

netlists: $(GENERATED_NETLISTS)

$(GENERATED_NETLISTS): cells/write_netlists.py
	$(PYTHON) cells/write_netlists.py

stimuli: $(STIMULI) benches/array_state.inc

$(STIMULI): benches/stimulus.py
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

# whole macro writes and reads a checkerboard and its inverse at typical. The sign-off's
# own run of this bench stops on a too small time step with the kit's PSP103 build
# (a 'tool:' row in signoff/pending), so this runs the same deck with the Newton-limited build
function: all
	$(MAKE) -C owncheck function_tt PYTHON=$(PYTHON)

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rule_check
	signoff run signoff/bitcell_array.toml
	signoff run signoff/leoretain.toml

characterization:
	$(MAKE) -C characterization

clean:
	$(MAKE) -C rtl clean
	$(MAKE) -C owncheck clean
	rm -rf build
