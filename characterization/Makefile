# Off current of sg13_lv devices against W and L, at tt and at ff_hot

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PDK_ROOT
BUILD := ../build/characterization
DOC := ../doc

.PHONY: all lct clean
all: $(DOC)/offcurrent.rst $(DOC)/offcurrent.png

# hold ratio against the LECTOR device sizes, at ff_hot
lct: $(DOC)/lct_sweep.rst

$(DOC)/lct_sweep.rst: lct_sweep.py ../cells/lector_cell.spice ../cells/ref6t_cell.spice ../benches/hold_ratio.sp
	python3 lct_sweep.py

$(BUILD)/%/offcurrent.dat: offcurrent.sp
	mkdir -p $(BUILD)/$*
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BUILD)/$*/
	echo 'set num_threads=1' >> $(BUILD)/$*/.spiceinit
	cp offcurrent.sp $(BUILD)/$*/
	printf '$(CORNER_$*)' > $(BUILD)/$*/corner.inc
	cd $(BUILD)/$* && ngspice -b offcurrent.sp > offcurrent.log 2>&1

CORNER_tt := .lib cornerMOSlv.lib mos_tt\n.temp 27\n
CORNER_ff_hot := .lib cornerMOSlv.lib mos_ff\n.temp 125\n

$(DOC)/offcurrent.rst $(DOC)/offcurrent.png: $(BUILD)/tt/offcurrent.dat $(BUILD)/ff_hot/offcurrent.dat offcurrent_table.py
	python3 offcurrent_table.py $(BUILD) $(DOC)

clean:
	rm -rf $(BUILD)
