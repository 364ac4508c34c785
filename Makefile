SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/meabit.toml
# every configuration in signoff/, each with its own limits file beside it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl sar gmid sizing decks column layout layout-png plotenv datasheet-plots model-plots trim-steps test unit signoff crossings logic flow clean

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

# the trim search, for the closed-loop bench, with three reads a decision in place of the
# product's 15 to hold the bench under its time budget (benches/trim_loop.py)
SAR_BENCH_READS := 3

sar: build/sar/trim_sar.spice

build/sar/trim_sar.json: rtl/trim_sar.sv
	mkdir -p build/sar
	TMPDIR=/tmp yosys -q -l build/sar/synth.log -p "read_liberty -lib $(HD_LIB); \
		read_slang -G READS=$(SAR_BENCH_READS) $<; synth -top trim_sar -flatten; \
		dfflibmap -liberty $(HD_LIB) -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0; \
		abc -liberty $(HD_LIB) -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0; \
		opt_clean; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean; stat; write_json $@"

build/sar/trim_sar.spice: build/sar/trim_sar.json rtl/netlist.py
	$(PYTHON) rtl/netlist.py $< trim_sar $@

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

# the drawn blocks; the GDS stays in build/
layout: build/layout/sense_core.gds build/layout/bitcell_column.gds

build/layout/sense_core.gds: layout/sense_core.py layout/primitives.py
	$(PYTHON) layout/sense_core.py $@

build/layout/bitcell_column.gds: layout/bitcell_column.py layout/primitives.py
	$(PYTHON) layout/bitcell_column.py $@

# the datasheet's plots are made outside CI, with matplotlib in an environment of their own
PLOT_PYTHON := build/plotenv/bin/python

plotenv: $(PLOT_PYTHON)

$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q --disable-pip-version-check matplotlib numpy

# the runs behind the datasheet's read waveforms and offset against code, two at a time
DATASHEET := benches/datasheet.toml
PLOT_RUNS := build/plots

datasheet-plots: ctrl gmid layout $(PLOT_PYTHON)
	rm -rf $(PLOT_RUNS)
	mkdir -p $(PLOT_RUNS)
	printf '%s\n' "readout tt" "trim_sweep tt" "trim_sweep ss_cold" "trim_sweep ff_hot" | \
		xargs -P2 -L1 sh -c 'signoff sim $(DATASHEET) $$0 --corner $$1 --out $(PLOT_RUNS)/$$0.$$1 \
		> $(PLOT_RUNS)/$$0.$$1.log 2>&1 || { echo "datasheet-plots: $$0 at $$1 failed" >&2; exit 255; }'
	$(PLOT_PYTHON) doc/plots.py $(PLOT_RUNS) "make datasheet-plots, $$(date +%F)"

# the sa bank's step and half-unit shift at every code, at tt and ss_cold, into build/trim-steps/table.txt
STEP_CORNERS := tt ss_cold

trim-steps: ctrl gmid layout
	rm -rf build/trim-steps
	mkdir -p build/trim-steps
	for corner in $(STEP_CORNERS); do for run in normal_low normal_high trim_low trim_high; do echo $$run $$corner; done; done | \
		xargs -P2 -L1 sh -c 'signoff sim $(DATASHEET) trim_steps_$$0 --corner $$1 --out build/trim-steps/$$0.$$1 \
		> build/trim-steps/$$0.$$1.log 2>&1 || { echo "trim-steps: $$0 at $$1 failed" >&2; exit 255; }'
	$(PYTHON) sizing/trim_steps.py table build/trim-steps $(STEP_CORNERS) | tee build/trim-steps/table.txt

layout-png: build/layout/sense_core.gds build/layout/bitcell_column.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/sense_core.gds doc/sense_core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/bitcell_column.gds doc/bitcell_column_layout.png

# the trim search's testbenches, on the RTL and on a netlist of kit cells
logic:
	SIGNOFF_DIR=build/logic/bench $(PYTHON) benches/trim_logic.py bench
	SIGNOFF_DIR=build/logic/reset $(PYTHON) benches/trim_logic.py reset

# the trim search through the stock OpenROAD flow, placed and routed in build/flow
flow:
	flow/run.sh build/flow

unit: ctrl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict
signoff: ctrl sar gmid layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit sizing signoff
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# crossings of the specification's ranges, outside CI: each block's shortest bench, one bench at one
# corner a run and two runs at a time, into one table of every row
CROSSINGS := benches/crossings_sweep.toml
CROSSING_CORNERS := ss_cold_passives_low ff_hot_low_passives_low ff_hot_low_passives_high sf_cold_high fs_hot_low
CROSSING_BENCHES := capacitance follower_ac follower_step trim_range readout
HOT_CROSSINGS := ff_hot_low_passives_low ff_hot_low_passives_high fs_hot_low

crossings: ctrl gmid layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done; \
	  for corner in $(HOT_CROSSINGS); do echo retention $$corner; done; } > build/crossings/runs.txt
	xargs -P2 -L1 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/$$0.$$1 \
		> build/crossings/$$0.$$1.log 2>&1' < build/crossings/runs.txt || true
	@echo "| Bench | Corner | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" > build/crossings/table.md
	@echo "|---|---|---|---|---|---|---|---|---|---|" >> build/crossings/table.md
	@missing=0; while read bench corner; do \
		table=build/crossings/$$bench.$$corner/spec/table.md; \
		if [ -s $$table ] && [ $$(tail -n +3 $$table | wc -l) -gt 0 ]; then \
			tail -n +3 $$table | sed "s/^| /| $$bench | $$corner | /" >> build/crossings/table.md; \
		else \
			echo "| $$bench | $$corner | no table | | | | | | | failed, see build/crossings/$$bench.$$corner.log |" >> build/crossings/table.md; \
			missing=1; \
		fi; \
	done < build/crossings/runs.txt; \
	cat build/crossings/table.md; \
	if [ $$missing = 1 ]; then echo "crossings: a run left no table" >&2; exit 1; fi

# the model bench at every corner, two runs at a time, and its curves into doc/
MODEL_CORNERS := tt ss_cold ff_hot sf_hot fs_cold

model-plots: ctrl layout $(PLOT_PYTHON)
	rm -rf build/model-plots
	mkdir -p build/model-plots
	printf '%s\n' $(MODEL_CORNERS) | xargs -P2 -I{} sh -c 'signoff sim $(CONFIG) model --corner {} \
		--out build/model-plots/{} > build/model-plots/{}.log 2>&1' || true
	$(PLOT_PYTHON) model/plots.py build/model-plots doc $(MODEL_CORNERS)

clean:
	rm -rf build
