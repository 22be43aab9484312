# SLATO build

IVERILOG ?= iverilog
BUILD    := build
VENV     := $(BUILD)/venv

# Run the measurement code and the tests with the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Find the stock OpenROAD flow where this machine keeps it
export FLOW_HOME ?= /opt/orfs/flow

QUAL_SOURCES := digital/slato_qual.sv digital/slato_qual_cosim.sv
WAKE_SOURCES := $(QUAL_SOURCES) benches/wake_sequence.sv

.PHONY: all cosim clean

all: cosim

# Compile the qualifier, alone and with the wake bench's sequence, for d_cosim
cosim: $(BUILD)/slato_qual_cosim.vvp $(BUILD)/slato_wake_sequence.vvp

$(BUILD)/slato_qual_cosim.vvp: $(QUAL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s slato_qual_cosim -o $@ $(QUAL_SOURCES)

$(BUILD)/slato_wake_sequence.vvp: $(WAKE_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s slato_wake_sequence -o $@ $(WAKE_SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/slato_qual_cosim.vvp $(BUILD)/slato_wake_sequence.vvp

.PHONY: typical test schmitt crossings ramps

# Make the Python environment
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# Simulate the whole macro at the typical corner
typical: cosim layout $(VENV)/.installed
	signoff sim signoff/slato.toml osc --corner tt --samples 0
	signoff sim signoff/slato.toml wake --corner tt

# Run the unit tests, then the whole sign-off of each configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: cosim layout $(VENV)/.installed
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Run each block's shortest bench at every crossing of the specification's ranges
CROSSINGS := $(shell sed -n 's/^name = "\(.*_mim.*\)"/\1/p' signoff/crossings.toml | paste -sd, -)

crossings: cosim layout
	signoff sim signoff/crossings.toml iref schmitt osc --corner $(CROSSINGS) --samples 0 \
	  --out $(BUILD)/crossings | tee $(BUILD)/crossings.txt

# Start from supply ramps of 10 us and 10 ms as well as the row's 1 ms
ramps: cosim layout $(VENV)/.installed
	signoff sim signoff/slato.toml ramp --corner tt,ss_1v6_0c,ff_2v0_70c --at ramp_time=10u,10m \
	  --out $(BUILD)/ramps | tee $(BUILD)/ramps.txt

# Sweep the Schmitt alone over the supply at the typical corner
schmitt:
	signoff sim signoff/slato.toml schmitt --corner tt

.PHONY: flow

# Take the qualifier through Yosys and the stock OpenROAD flow into build/flow
flow:
	python3 flow/run_flow.py

.PHONY: layout layout-png

MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORE_GDS   := $(BUILD)/layout/slato_core.gds

# Draw the core from the current netlists; Magic's log goes to build/layout/core.log
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > $(BUILD)/layout/core.log 2>&1
	grep "^core.tcl:" $(BUILD)/layout/core.log
	test -s $(CORE_GDS)

# Draw the picture of the core for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/slato_core_layout.png
