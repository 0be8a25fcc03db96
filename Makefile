# ----------------------------------------------------------------------------
# Makefile  arolla-sar build, simulation and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
LOGIC   := $(BUILD)/arolla_sar_top.so
RTL     := rtl/arolla_sar_top.v rtl/arolla_sar.sv

.PHONY: all setup logic array tables sim test pytest signoff clean layout layout_plot crossings results \
        plots flow cell_energy

all: logic

# Python packages of requirements.txt, installed once for each change of the list
SETUP := $(BUILD)/setup.done

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(BUILD)
	touch $@

# d_cosim library
# vlnggen writes into the current folder and names the library after the .v top.
# The deck's bracketed output list assumes code_vec ahead of ctl_vec.
logic: $(LOGIC)
	mkdir -p $(BUILD)/icarus
	for bench in benches/logic/*_tb.sv; do \
	  iverilog -g2012 -I benches/logic -o $(BUILD)/icarus/$$(basename $$bench .sv).vvp $$bench $(RTL) || exit 1; \
	done

$(LOGIC): $(RTL)
	mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/logic/arolla_sar_top_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "code_vec ctl_vec " \
	  || { echo "d_cosim port order changed; fix the bridge lists in cells/arolla_adc.spice"; exit 1; }
	cp $(BUILD)/logic/arolla_sar_top.so $@.new && mv $@.new $@

# generated netlist
array:
	$(PYTHON) design/gen_cdac_array.py

# sizing tables
tables:
	$(PYTHON) design/gmid.py
	$(PYTHON) design/switch_tables.py

# 16 DC levels and the whole macro's power at typical
sim: setup logic layout flow
	$(SIGNOFF) sim signoff/arolla.toml convert --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup logic layout flow
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# The logic, the array's GDS, the unit tests and the flow run side by side, then every
# configuration is signed off.
test: setup
	$(MAKE) --no-print-directory -j 4 logic layout pytest flow
	$(MAKE) --no-print-directory signoff

# crossings of the specification's ranges, outside CI
# Each bench at each crossing, four runs at a time, each in its own folder. The table
# is printed either way, and fails the target when a run crashed.
CROSSINGS        := signoff/crossings/arolla_crossings.toml
CROSSING_BENCHES := comparator dac tracking
CROSSING_CORNERS := ss_cold_1v98 ss_rc_low ff_hot_1v62 ff_rc_high sf fs

crossings: logic layout
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo $$bench $$corner; \
	done; done | xargs -P 4 -L 1 sh -c '$(SIGNOFF) sim $(CROSSINGS) $$0 --corner $$1 \
	  --out $(BUILD)/signoff/crossings/$$0.$$1 > $(BUILD)/crossings/$$0.$$1.log 2>&1; \
	  echo $$? > $(BUILD)/crossings/$$0.$$1.rc'
	$(PYTHON) design/crossings_table.py $(CROSSINGS) $(BUILD)/crossings $(BUILD)/crossings/table.rst \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS)

# drawn CDAC array and its plot for the datasheet
layout: setup
	$(PYTHON) layout/arolla_cdac_array.py $(BUILD)/layout/arolla_cdac_array.gds

layout_plot: layout
	$(PYTHON) layout/plot_array.py $(BUILD)/layout/arolla_cdac_array.gds doc/arolla_cdac_array.png

# README results, datasheet characteristics and plots from a whole signoff run
# LABEL names the run, e.g. LABEL="the clean-clone CI run at commit 7f4d3b8".
RUNS ?= $(BUILD)/signoff

results: setup
	$(PYTHON) doc/tables.py --label "$(LABEL)" $(RUNS)/arolla $(RUNS)/cdac_array

plots: setup
	$(PYTHON) doc/plots.py $(RUNS)/arolla

# SAR logic through the stock OpenROAD flow, into build/flow
# The run's stamp, written last, is its target; the log is printed only when it fails.
FLOW_SOURCES := rtl/arolla_sar.sv flow/config.mk flow/arolla_sar.sdc flow/report.tcl flow/cts_post.tcl \
                flow/run.sh
FLOW_STAMP   := $(BUILD)/flow/sources.sha256

flow: $(FLOW_STAMP)

$(FLOW_STAMP): $(FLOW_SOURCES)
	mkdir -p $(BUILD)
	flow/run.sh $(BUILD)/flow > $(BUILD)/flow.log 2>&1 || { tail -40 $(BUILD)/flow.log; exit 1; }
	@echo "flow: routed into $(BUILD)/flow, log in $(BUILD)/flow.log"

# switching energy of a few kit cells from Liberty, schematic and extracted layout, outside CI
cell_energy: setup
	$(PYTHON) design/cell_energy.py $(BUILD)/cell_energy

clean:
	rm -rf $(BUILD)
