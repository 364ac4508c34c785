SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/meabit.toml
# every configuration in signoff/, each with its own limits file beside it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl gmid sizing decks column layout layout-png test unit signoff clean

all: column

ctrl: build/ctrl/column_ctrl.spice

build/ctrl/column_ctrl.json: rtl/column_ctrl.sv
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -p "read_liberty -lib $(HD_LIB); \
		read_slang $<; synth -top column_ctrl -flatten; \
		abc -liberty $(HD_LIB) -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0; \
		opt_clean; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean; stat; write_json $@"

build/ctrl/column_ctrl.spice: build/ctrl/column_ctrl.json rtl/netlist.py
	$(PYTHON) rtl/netlist.py $< column_ctrl $@

gmid:
	$(PYTHON) sizing/gmid.py

# each block's sizes, derived again from the tables
sizing: gmid
	mkdir -p build/sizing
	for block in bitcell follower sense; do \
		$(PYTHON) sizing/size_$$block.py > build/sizing/$$block.log || exit 1; \
	done

decks:
	$(PYTHON) benches/gen_decks.py

# the whole column at the typical corner
column: ctrl gmid layout
	signoff sim $(CONFIG) column --corner tt

# the drawn sense core; the GDS stays in build/
layout: build/layout/sense_core.gds

build/layout/sense_core.gds: layout/sense_core.py
	$(PYTHON) layout/sense_core.py $@

layout-png: build/layout/sense_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< doc/sense_core_layout.png

unit: ctrl
	$(PYTHON) -m pytest -q tests

signoff: ctrl gmid layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit sizing signoff
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
