PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all seq channel test signoff clean layout layout-png crossings model-records plots

all: seq

seq: build/seq/ondra_seq.sp

build/seq/hd_tt.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/seq
	cp $< $@

build/seq/ondra_seq.json: rtl/ondra_seq.sv scripts/synth_seq.ys build/seq/hd_tt.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys

build/seq/ondra_seq.sp: build/seq/ondra_seq.json scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# The drawn blocks: one Magic script each, layout/BLOCK.tcl, places the kit's device generators and
# writes build/layout/BLOCK.mag and .gds; each log ends with the drawn areas that the benches' well
# junctions take.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

layout:
	mkdir -p build/layout
	@for block in $(LAYOUTS); do \
		rm -f build/layout/$$block.gds build/layout/$$block.mag; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
		test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; echo "layout: $$block wrote no GDS"; exit 1; }; \
		grep -E '^[a-z0-9_]+_(area_um2|perimeter_um|width_um|height_um) = ' build/layout/$$block.log | sed "s/^/$$block: /"; \
	done

# doc/BLOCK_layout.png from each GDS, through KLayout's Python module
PYTHON_EXE ?= $(PYTHON)
layout-png: layout
	for block in $(LAYOUTS); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

channel: seq layout
	signoff sim signoff/ondra.toml channel --corner tt

# Datasheet plots in doc/plots/, from ngspice runs with the extracted amplifier, in build/plots
plots: seq layout
	$(PYTHON) scripts/datasheet_plots.py

# Every block's shortest bench at the crossings of the specification's ranges, outside CI.
# -v makes the log hold the sign-off's line for every row, which the table copies.
CROSSINGS := build/crossings
CROSSINGS_JOBS ?= 6

crossings: seq layout
	@started=$$(date +%s); \
	signoff run crossings/ondra_crossings.toml -v -j $(CROSSINGS_JOBS) --out $(CROSSINGS) > build/crossings.log 2>&1; \
	echo "signoff run crossings/ondra_crossings.toml took $$(( $$(date +%s) - started )) s" | tee build/crossings.time
	$(PYTHON) scripts/crossings_table.py crossings/ondra_crossings.toml build/crossings.log \
		$(CROSSINGS)/spec/values.csv > build/crossings.part
	mv build/crossings.part doc/crossings_table.rst
	@echo "log in build/crossings.log, table in doc/crossings_table.rst"
	@tail -n 1 build/crossings.log
	@tail -n 1 build/crossings.log | grep -qE '^SIGNOFF (PASS|OPEN)'

# The model's long records at the three sign-off corners: the CDS transfer over 0 to 80 mV with its
# linearity, and the p-well disturbance against its amplitude. Each corner's model bench run
# leaves its block runs and reads in its folder, and the records are computed from those.
MODEL_RUNS := build/model_records
MODEL_CORNERS := tt slow_cold fast_hot

model-records: seq layout
	mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
		rm -rf $(MODEL_RUNS)/$$corner; \
		signoff sim signoff/ondra.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner \
			> $(MODEL_RUNS)/$$corner.log 2>&1 || { cat $(MODEL_RUNS)/$$corner.log; exit 1; }; \
	done
	$(PYTHON) model/model_records.py linearity \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_RUNS)/$(corner)/spec/model/$(corner)) \
		> $(MODEL_RUNS)/linearity.part
	mv $(MODEL_RUNS)/linearity.part doc/model_linearity.rst
	$(PYTHON) model/model_records.py disturbance \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_RUNS)/$(corner)/spec/model/$(corner)) \
		> $(MODEL_RUNS)/disturbance.part
	mv $(MODEL_RUNS)/disturbance.part doc/model_disturbance.rst

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, as CI runs them
signoff: seq layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
