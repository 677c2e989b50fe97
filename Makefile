PYTHON ?= python3
BUILD := build

.PHONY: all rtl gmid decks test slope kickback crossings clean

all: rtl

# SEQUENCER
rtl: $(BUILD)/seq.vvp

$(BUILD)/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/seq.sv

# SIZING
gmid:
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

# DECKS
decks:
	$(PYTHON) benches/make_channel.py
	$(PYTHON) benches/make_channel.py --step-mv 0.0625 --out benches/channel_fine.sp

test:
	$(PYTHON) -m pytest -q tests

# RECORDED RUNS
# Longer than CI allows, or outside the locked corners. Their results go into doc/notes.md.
SIM := signoff sim signoff/siecol.toml

slope: rtl
	$(SIM) channel channel_fine --corner tt

kickback: rtl
	$(SIM) kickback --corner tt,ss_cold,ff_hot

crossings: rtl
	$(SIM) preamp sink startup azloop overdrive --corner ss_cold --at temp=85
	$(SIM) preamp sink startup azloop overdrive --corner ff_hot --at vdd=1.62
	$(SIM) preamp sink startup azloop overdrive --corner ff_hot --at temp=-20
	$(SIM) channel --corner ff_hot --at vdd=1.62

clean:
	rm -rf $(BUILD)
