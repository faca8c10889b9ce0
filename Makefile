PYTHON ?= python3
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL_PY := $(HDL_VENV)/bin/python
BUILD := build
CONFIG := signoff/qu_hv.toml
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCK_RESULTS := $(BUILD)/block/results/qu_hv/central/base
ORFS_ARGS := --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	BLOCK_HOME=$(CURDIR)/block PLATFORM_DIR=$(CURDIR)/$(BUILD)/platform
ORFS := $(MAKE) $(ORFS_ARGS) WORK_HOME=$(CURDIR)/$(BUILD)/block

.PHONY: library drawn extract schematics characterise liberty verilog crosscheck views test unit signoff venv clean \
	ratio row-trial retention sizing tau platform block block-synth

library: drawn characterise verilog

# Netlists, sticks, layouts and LEF.
drawn: venv
	$(HDL_PY) cells/export.py $(BUILD)/cdl
	$(PY) -m quiet_canary.library $(BUILD)
	$(PY) -m quiet_canary.views.area $(BUILD)

extract: drawn
	signoff extract $(CONFIG)

# Layouts with the committed netlists and sticks replaced by the rebuilt ones, after a change
# of a cell source; the grade-swap fault builds with this.
schematics: drawn
	cp $(BUILD)/cdl/*.cdl cdl/
	cp $(BUILD)/sticks/*.stick sticks/

# Liberty of every corner, from ngspice runs on the extracted netlists.
characterise: extract
	$(MAKE) --no-print-directory liberty

liberty: venv
	rm -rf $(BUILD)/char
	$(PY) -m quiet_canary.char.characterise $(BUILD)
	$(PY) -m quiet_canary.views.liberty $(BUILD)
	$(PY) -m quiet_canary.char.budget $(BUILD)

verilog: venv
	$(PY) -m quiet_canary.views.verilog $(BUILD)

# Second simulation of figures that signoff's arcs check does not simulate.
crosscheck: venv
	$(PY) -m quiet_canary.char.crosscheck $(BUILD)

# Copy the generated views over the committed ones, after a change of source.
views: library
	mkdir -p cdl sticks lef lib verilog template platform
	cp $(BUILD)/cdl/*.cdl cdl/
	cp $(BUILD)/sticks/*.stick sticks/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/template/qu_hv.toml template/
	cp $(BUILD)/platform/make_tracks.tcl $(BUILD)/platform/template.mk platform/
	cp $(BUILD)/reports/area.md $(BUILD)/reports/characterisation.md reports/
	test ! -f $(BUILD)/reports/crosscheck.md || cp $(BUILD)/reports/crosscheck.md reports/
	test ! -f $(BUILD)/reports/retention.md || cp $(BUILD)/reports/retention.md reports/
	test ! -f $(BUILD)/reports/sizing.md || cp $(BUILD)/reports/sizing.md reports/
	test ! -f $(BUILD)/reports/tau.md || cp $(BUILD)/reports/tau.md reports/
	test ! -f $(BUILD)/reports/block.md || cp $(BUILD)/reports/block.md reports/
	$(PY) -m quiet_canary.template $(BUILD) --doc

# Each stage prints its minutes.
test: venv
	@bash .ci/stage unit $(MAKE) --no-print-directory unit
	@bash .ci/stage drawn $(MAKE) --no-print-directory drawn
	@bash .ci/stage extract signoff extract $(CONFIG)
	@bash .ci/stage characterise $(MAKE) --no-print-directory liberty
	@bash .ci/stage verilog $(MAKE) --no-print-directory verilog
	@bash .ci/stage crosscheck $(MAKE) --no-print-directory crosscheck
	@bash .ci/stage block $(MAKE) --no-print-directory block
	@bash .ci/stage signoff signoff run $(CONFIG)

unit: venv
	$(PY) -m pytest -q tests

signoff: library
	signoff run $(CONFIG)

# ORFS platform from our sources, views and drawn layouts, and the kit's technology LEF.
platform: venv
	$(PY) -m quiet_canary.block.platform $(BUILD)

# The central block through ORFS, then the master check and the report.
block: platform
	rm -rf $(BUILD)/block
	$(ORFS) finish
	$(PY) -m quiet_canary.block.masters block/central.v $(BLOCK_RESULTS)/6_final.v qu_hv_central
	$(PY) -m quiet_canary.block.report $(BUILD)

# The same master check on the synthesised netlist alone, where Yosys decides the
# mapping. The dont-use fault runs it, which keeps that fault out of placement and routing.
block-synth: platform
	rm -rf $(BUILD)/block-synth
	$(MAKE) $(ORFS_ARGS) WORK_HOME=$(CURDIR)/$(BUILD)/block-synth synth
	$(PY) -m quiet_canary.block.masters block/central.v $(BUILD)/block-synth/results/qu_hv/central/base/1_2_yosys.v qu_hv_central

# A trial row with another channel-track count, for example make row-trial TRACKS=6.
row-trial: drawn
	mkdir -p $(BUILD)/tracks$(TRACKS)/cdl
	cp $(BUILD)/cdl/*.cdl $(BUILD)/tracks$(TRACKS)/cdl/
	$(PY) -m quiet_canary.library $(BUILD)/tracks$(TRACKS) --channel-tracks $(TRACKS)

# DRVs of the sequential cells on their extracted netlists, at the corners of the ladder rows.
retention: extract
	$(PY) -m quiet_canary.bench.retention extracted $(BUILD)

# Resolution time constant of qu_hv_sync2_1's first stage, and of qu_hv_dfrbp_1 as one, on the extracted netlists.
tau: extract
	$(PY) -m quiet_canary.bench.tau extracted $(BUILD)

# Scan of the canary sizing table on the schematic, beside the core flip-flops.
sizing: venv
	rm -rf $(BUILD)/sizing
	$(HDL_PY) cells/export.py $(BUILD)/sizing/cdl dff canary:BANK
	$(PY) -m quiet_canary.bench.retention schematic $(BUILD)

# The bench exports the CDL itself, so it does not wait on the drawn views.
ratio: venv
	$(HDL_PY) cells/export.py $(BUILD)/cdl
	$(PY) -m quiet_canary.bench.ratio $(BUILD)

venv: $(VENV)/.done $(HDL_VENV)/.done

$(VENV)/.done: requirements/venv.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements/venv.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

$(HDL_VENV)/.done: requirements/hdl21.txt
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install -q --disable-pip-version-check -r requirements/hdl21.txt
	touch $@

clean:
	rm -rf $(BUILD)
