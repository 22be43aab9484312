# SLATO build

IVERILOG ?= iverilog
BUILD    := build
VENV     := $(BUILD)/venv

# Run the measurement code and the tests with the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

QUAL_SOURCES := digital/slato_qual.sv digital/slato_qual_cosim.sv

.PHONY: all cosim clean

all: cosim

# Compile the qualifier for d_cosim
cosim: $(BUILD)/slato_qual_cosim.vvp

$(BUILD)/slato_qual_cosim.vvp: $(QUAL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s slato_qual_cosim -o $@ $(QUAL_SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/slato_qual_cosim.vvp

.PHONY: typical test schmitt

# Make the Python environment
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# Simulate the whole macro at the typical corner
typical: cosim $(VENV)/.installed
	signoff sim signoff/slato.toml osc --corner tt --samples 0
	signoff sim signoff/slato.toml wake --corner tt

# Run the unit tests, then the whole sign-off
test: cosim $(VENV)/.installed
	python3 -m pytest -q tests
	status=0; signoff run signoff/slato.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Sweep the Schmitt alone over the supply at the typical corner
schmitt:
	signoff sim signoff/slato.toml schmitt --corner tt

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
