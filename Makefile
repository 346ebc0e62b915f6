SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tools rtl sim test pytest signoff clean

all: tools rtl

tools:
	@for tool in ngspice iverilog vvp signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "missing kit: set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so -o -f /usr/lib/ngspice/ivlng.so -o -f /usr/lib/x86_64-linux-gnu/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }

rtl: build/rtl/adc_controller.vvp

build/rtl/adc_controller.vvp: rtl/adc_controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

sim: all $(PYTHON)
	signoff sim signoff/adc.toml conversion --corner tt --at input_code=128

pytest: rtl $(PYTHON)
	$(PYTHON) -m pytest tests

signoff: all $(PYTHON)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
