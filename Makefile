PYTHON ?= python3
BUILD := build

.PHONY: all rtl gmid test clean

all: rtl

# SEQUENCER
rtl: $(BUILD)/seq.vvp

$(BUILD)/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/seq.sv

# SIZING
gmid:
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
