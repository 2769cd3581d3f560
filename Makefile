SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
# OpenROAD-flow-scripts, for the chop controller's flow
export FLOW_HOME ?= /opt/orfs/flow
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
OPENVAF ?= openvaf
# the project's Python environment (tools/install_deps.sh), first on PATH for every recipe,
# so that the tests and signoff's post and command steps run in it
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
# numpy and matplotlib, for the datasheet's plots
PLOT_PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim check test signoff layout layout-png model logic-netlist chop-record datasheet icmr ron crossings logic flow clean

all: check

deps:
	@bash tools/install_deps.sh

# the main job: the S/H at the typical corner
sim: deps layout model logic-netlist
	$(SIGNOFF) sim signoff/ota.toml sh --corner tt

# what CI runs
check: test signoff

test: deps
	python3 -m pytest -q tests

signoff: deps layout model logic-netlist
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

BLOCKS := ota_core ota_stage2 ota_cmfb ota_bias

# the drawn blocks, and a flat extraction of the core that keeps the real net names for the
# gradient tool
layout:
	mkdir -p build/layout
	@set -e; for block in $(BLOCKS); do $(MAGIC) layout/$$block.tcl; done
	cd build/layout && rm -f ota_core.ext ota_core_flat.ext && printf '%s\n' \
		'gds read ota_core.gds' 'load ota_core' 'flatten ota_core_flat' 'load ota_core_flat' \
		'extract do local' 'extract all' 'quit -noprompt' > extract_flat.tcl && \
		$(MAGIC) extract_flat.tcl && mv ota_core_flat.ext ota_core.ext

# pictures of the drawn blocks for the documents
layout-png: layout
	@set -e; for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png --cell $$block; \
	done

# behavioural model for system decks
model:
	mkdir -p build/model
	$(OPENVAF) model/ota.va -o build/model/ota.osdi

# the chop controller on the kit's standard cells, for the transistor-level benches
CELL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
logic-netlist: build/logic/chop_control.spice

build/logic/chop_control.spice: logic/chop_control.sv tools/synth_cells.tcl tools/cells_spice.py
	mkdir -p build/logic
	LIBERTY=$(CELL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib RTL=logic/chop_control.sv \
		TOP=chop_control JSON=build/logic/chop_control.json \
		yosys -q -l build/logic/synth.log -c tools/synth_cells.tcl
	python3 tools/cells_spice.py build/logic/chop_control.json $(CELL_KIT)/spice/sky130_fd_sc_hd.spice \
		--top chop_control --ports clk,rst_n,sample,mode0,mode1,chop,chop_state -o $@

# the chopped S/H over a long record, outside CI: the model fitted at tt, the controller in
# Icarus and seeded first-stage noise sized from noise_chop
chop-record: deps model
	$(SIGNOFF) sim signoff/ota.toml model noise_chop --corner tt --samples 0 -j 2 --out build/chop_record/fit
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PLOT_PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PLOT_PYTHON) tools/chop_record.py --card build/chop_record/fit/spec/model/tt/ota_model.spice \
		--spectrum build/chop_record/fit/spec/noise_chop/tt/noise_chop.dat --out build/chop_record \
		--png doc/chop_record.png

# the datasheet's plots, from loop, S/H and mismatch runs of their own in build/datasheet
# matplotlib is not on the machine image, so it comes from PyPI on first use.
datasheet: deps layout layout-png
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PLOT_PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PLOT_PYTHON) doc/plots.py --signoff "$(SIGNOFF)"

# input window of the pair types at 1.62 V, ss, -40 C
icmr: deps layout
	$(SIGNOFF) sim signoff/ota.toml icmr --corner ss_cold

# S/H and chopper switch on-resistance at 1.62 V, ss, both temperatures
ron: deps layout
	$(SIGNOFF) sim signoff/ota.toml ron ron_chop --corner ss_cold
	$(SIGNOFF) sim signoff/ota.toml ron ron_chop --corner ss_hot

# each block's shortest benches at the crossings of the ranges, outside CI, at the nominal levels
# and at the range rows' combinations of the operating ranges' ends
CROSSINGS := ff_lv_cold,ff_lv_hot,ss_hv_cold,ss_hv_hot,sf_lv_cold,sf_lv_hot,sf_hv_cold,sf_hv_hot,fs_lv_cold,fs_lv_hot,fs_hv_cold,fs_hv_hot,ss_rc_low,ff_rc_high
crossings: deps layout logic-netlist
	$(SIGNOFF) sim crossings/ota.toml ol lb_dm lb_cm sh startup ron_chop ol_chop sh_chop --corner $(CROSSINGS) --samples 0 --out build/crossings
	@echo "table: build/crossings/spec/table.md"

# the chop controller: its testbench in build/logic_bench, the stock OpenROAD flow in build/flow
logic:
	bash logic/bench.sh

flow:
	python3 tools/flow.py --work build/flow

clean:
	rm -rf build
