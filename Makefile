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
