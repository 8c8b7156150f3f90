# Stand-in check for the rows of the whole-macro transients (function, supply_current):
# each bench run by hand with a Newton-limited build of the kit's PSP103 model

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := ../build/owncheck
KIT_VA := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103
OSDI := $(BUILD)/psp103_limited.osdi

.PHONY: all model function_tt supply_current_tt clean
all: function_tt supply_current_tt

model: $(OSDI)

# copy the kit's Verilog-A sources, apply the limiting patch, compile with OpenVAF
$(OSDI): psp103_newton_limiting.patch
	rm -rf $(BUILD)/psp103
	mkdir -p $(BUILD)
	cp -r $(KIT_VA) $(BUILD)/psp103
	cd $(BUILD)/psp103 && patch -p1 < $(CURDIR)/psp103_newton_limiting.patch
	cd $(BUILD)/psp103 && openvaf psp103.va -o $(abspath $(OSDI))

function_tt: $(OSDI)
	$(PYTHON) run_bench.py function tt $(OSDI)

supply_current_tt: $(OSDI)
	$(PYTHON) run_bench.py supply_current tt $(OSDI)

clean:
	rm -rf $(BUILD)
