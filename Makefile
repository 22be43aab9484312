# SLATO build

IVERILOG ?= iverilog
BUILD    := build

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

# Simulate the whole macro at the typical corner
typical: cosim
	signoff sim signoff/slato.toml osc --corner tt --samples 0
	signoff sim signoff/slato.toml wake --corner tt

# Run the unit tests, then the whole sign-off
test: cosim
	python3 -m pytest -q tests
	status=0; signoff run signoff/slato.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Sweep the Schmitt alone over the supply at the typical corner
schmitt:
	signoff sim signoff/slato.toml schmitt --corner tt
