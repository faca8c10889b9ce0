PYTHON ?= python3
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL_PY := $(HDL_VENV)/bin/python
BUILD := build
CONFIG := signoff/qu_hv.toml

.PHONY: library views test unit signoff venv clean ratio row-trial

library: venv
	$(HDL_PY) cells/export.py $(BUILD)/cdl
	$(PY) -m quiet_canary.library $(BUILD)
	$(PY) -m quiet_canary.area $(BUILD)

# Copy the generated views over the committed ones, after a change of source.
views: library
	mkdir -p cdl sticks lef verilog template platform
	cp $(BUILD)/cdl/*.cdl cdl/
	cp $(BUILD)/sticks/*.stick sticks/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/template/qu_hv.toml template/
	cp $(BUILD)/platform/make_tracks.tcl platform/
	cp $(BUILD)/reports/area.md reports/
	$(PY) -m quiet_canary.template $(BUILD) --doc

# Each stage prints its minutes.
test: venv
	@bash .ci/stage unit $(MAKE) --no-print-directory unit
	@bash .ci/stage library $(MAKE) --no-print-directory library
	@bash .ci/stage signoff $(MAKE) --no-print-directory signoff

unit: venv
	$(PY) -m pytest -q tests

signoff: library
	signoff run $(CONFIG)

# A trial row with another channel-track count, for example make row-trial TRACKS=6.
row-trial: library
	mkdir -p $(BUILD)/tracks$(TRACKS)/cdl
	cp $(BUILD)/cdl/*.cdl $(BUILD)/tracks$(TRACKS)/cdl/
	$(PY) -m quiet_canary.library $(BUILD)/tracks$(TRACKS) --channel-tracks $(TRACKS)

# The bench exports the CDL itself, so it does not wait on the drawn views.
ratio: venv
	$(HDL_PY) cells/export.py $(BUILD)/cdl
	$(PY) -m quiet_canary.ratio $(BUILD)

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
