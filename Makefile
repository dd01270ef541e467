# Livarix

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/livarix.toml
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
MIXER := build/mixer

# Benches under signoff call python3, which must be the one of the environment
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all venv mixer s11 trim clkgen check logic logic-power layout layout-plot signoff timing crossings clean

all: check

# Python environment of the project
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "creating $(VENV) from requirements.txt"
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check --progress-bar off -r requirements.txt
	touch $@

# Whole-circuit conversion gain at the typical corner
# signoff sim fails on every row outside its limit, pending or not, and model_cg has no figure
# until the model exists. The target shows the bench's log as it runs, then the rows, and
# passes when the bench ended with every figure it measures. make signoff judges the limits.
mixer: venv layout
	@rm -rf $(MIXER) && mkdir -p $(MIXER) && : > $(MIXER)/bench.log
	@LIVARIX_LOG=$(abspath $(MIXER))/bench.log $(WITH_VENV) $(SIGNOFF) sim $(CONFIG) mixer --corner tt \
	    > $(MIXER)/signoff.log 2>&1 & \
	  tail -n +1 -f --pid=$$! $(MIXER)/bench.log; \
	  wait $$!; echo "signoff sim ended with exit code $$?:"; cat $(MIXER)/signoff.log
	$(PYTHON) bench/mixer.py --check $(MIXER)/bench.log

s11 trim clkgen: venv layout
	$(WITH_VENV) $(SIGNOFF) sim $(CONFIG) $@ --corner tt

# Tests that CI runs
check: logic
	$(PYTHON) -m pytest -q tests

logic: venv
	$(PYTHON) tests/rtl/run_logic.py --build build/logic

logic-power: venv
	$(PYTHON) bench/logic_power.py tests/cases/lut_lo7.hex build/logic_power

# CPU seconds per simulated ns of the whole circuit
timing: venv
	$(PYTHON) bench/timing.py build/timing

# Block benches at crossed corners, two at a time, into doc/crossings.md
# Rows outside their limits are listed there, and the target fails only on a run that failed.
crossings: venv layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) bench/crossings.py

# Slice array layout from the sizes in spice/slice_array.sp, into build/layout
layout:
	klayout -zz -r layout/slice_array.py

# Picture of the slice array in doc/
layout-plot: layout
	klayout -zz -r layout/plot.py

signoff: venv layout
	$(WITH_VENV) $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
