# ----------------------------------------------------------------------------
# Makefile  arolla-sar build, simulation and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
LOGIC   := $(BUILD)/arolla_sar_top.so
RTL     := rtl/arolla_sar_top.v rtl/arolla_sar.sv

.PHONY: all logic array tables sim test pytest signoff clean

all: logic

# d_cosim library
# vlnggen writes into the current folder and names the library after the .v top.
# The deck's bracketed output list assumes code_vec ahead of ctl_vec.
logic: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/logic/arolla_sar_top_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "code_vec ctl_vec " \
	  || { echo "d_cosim port order changed; fix the bridge lists in cells/arolla_adc.spice"; exit 1; }
	cp $(BUILD)/logic/arolla_sar_top.so $@

# generated netlist
array:
	$(PYTHON) design/gen_cdac_array.py

# sizing tables
tables:
	$(PYTHON) design/gmid.py
	$(PYTHON) design/switch_tables.py

# 16 DC levels at typical
sim: logic
	$(SIGNOFF) sim signoff/arolla.toml convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD)
