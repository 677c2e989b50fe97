PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl timing gmid layout join-loads decks venv test channel slope kickback sun psr-trace crossings passives mismatch reltol fpn histogram plots clean

all: rtl layout

# COLUMN LOGIC
RTL := rtl/timing_pkg.sv rtl/seq.sv rtl/counter.sv rtl/column.sv

rtl: $(BUILD)/column.vvp $(BUILD)/column_bench.vvp

$(BUILD)/column.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL)

# The digital CDS transistor benches run the logic with a shorter signal ramp (timing.toml, [bench]).
$(BUILD)/column_bench.vvp: $(RTL) timing/timing.toml
	@mkdir -p $(BUILD)
	iverilog -g2012 -Pcolumn.SIGNAL_CYCLES=$$($(PYTHON) timing/timing.py --get BENCH_SIGNAL_CYCLES) -o $@ $(RTL)

# TIMING
# rtl/timing_pkg.sv is typed out from timing/timing.toml.
timing:
	$(PYTHON) timing/timing.py

# LAYOUT
# Magic writes build/layout/CELL.gds; run from build/layout so that its cell files stay there. The leaves
# share the paint helpers of layout/paint.tcl.
layout: $(BUILD)/layout/core.gds $(BUILD)/layout/reference.gds $(BUILD)/layout/latch.gds $(BUILD)/layout/channel.gds $(BUILD)/layout/pair.gds

$(BUILD)/layout/core.gds: layout/core.tcl layout/paint.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/core.tcl > core.log 2>&1 || { tail -20 core.log; exit 1; }
	@test -s $@

# STRIP LEAVES
$(BUILD)/layout/reference.gds $(BUILD)/layout/latch.gds: $(BUILD)/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@

# STRIP AND PAIR
# layout/channel.tcl stacks the leaves into the strip and writes its abstract; layout/pair.tcl abuts two strips.
# Each script prints the cell's size last, so a script stopped by an error fails here.
$(BUILD)/layout/channel.gds: layout/channel.tcl $(BUILD)/layout/core.gds $(BUILD)/layout/reference.gds $(BUILD)/layout/latch.gds
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/channel.tcl < /dev/null > channel.log 2>&1 || { tail -20 channel.log; exit 1; }
	@grep -q "^channel " $(BUILD)/layout/channel.log || { tail -20 $(BUILD)/layout/channel.log; exit 1; }
	@test -s $(BUILD)/layout/channel.lef

$(BUILD)/layout/channel.lef: $(BUILD)/layout/channel.gds

$(BUILD)/layout/pair.gds: layout/pair.tcl $(BUILD)/layout/channel.gds
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/pair.tcl < /dev/null > pair.log 2>&1 || { tail -20 pair.log; exit 1; }
	@grep -q "^pair " $(BUILD)/layout/pair.log || { tail -20 $(BUILD)/layout/pair.log; exit 1; }

# Capacitance of the runs between the leaves, for the wire loads of cells/channel.spice
join-loads: layout
	signoff extract signoff/core.toml core
	signoff extract signoff/reference.toml reference
	signoff extract signoff/latch.toml latch
	signoff extract signoff/channel.toml channel
	$(PYTHON) layout/join_loads.py

# SIZING
gmid:
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

# DECKS
decks:
	$(PYTHON) benches/make_channel.py
	$(PYTHON) benches/make_channel.py --step-mv 0.0625 --out benches/channel_fine.sp
	$(PYTHON) benches/make_channel.py --sun-out benches/channel_sun.sp

# TESTS
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# CHANNEL AT TYPICAL
SIM := signoff sim signoff/siecol.toml

channel: rtl layout
	$(SIM) channel --corner tt

# RECORDED RUNS
# Longer than CI allows, or outside the locked corners. Their results go into doc/notes.md.
slope: rtl layout
	$(SIM) channel channel_fine --corner tt

kickback: rtl layout
	$(SIM) kickback --corner tt,ss_cold,ff_hot

sun: rtl layout
	$(SIM) channel_sun --corner tt

# Reads the pair's and the mirror's conductances by instance name, so it runs on the schematic.
psr-trace:
	$(SIM) psr_trace --corner tt,ss_cold,ff_hot --schematic

crossings: rtl layout
	$(SIM) preamp sink startup azloop overdrive --corner ss_cold --at temp=85
	$(SIM) preamp sink startup azloop overdrive --corner ff_hot --at vdd=1.62
	$(SIM) preamp sink startup azloop overdrive --corner ff_hot --at temp=-20
	$(SIM) channel --corner ff_hot --at vdd=1.62

passives: rtl layout
	signoff sim runs/crossings.toml sink preamp azloop startup overdrive --corner ss_passives_low,ff_passives_high
	signoff sim runs/crossings.toml sink_devices preamp_devices --corner ss_passives_low,ff_passives_high --schematic --out build/signoff/crossings_devices

mismatch: rtl layout
	signoff sim runs/mismatch.toml channel channel_dcds --corner tt,ss_cold,ff_hot

reltol: rtl layout
	signoff sim runs/reltol.toml channel --corner tt

# MODEL RECORDS
# Read the figures of the last signoff run of signoff/siecol.toml.
RUN ?= $(BUILD)/signoff/siecol

fpn: venv
	$(VENV)/bin/python model/fpn.py --run $(RUN) --mode both

histogram: venv
	$(VENV)/bin/python model/histogram.py --run $(RUN) --mode both

# PLOTS
plots: venv layout
	$(VENV)/bin/python doc/plot_sink.py --runs $(RUN)/spec/sink
	$(VENV)/bin/python model/plot_trip.py --run $(RUN)
	$(PYTHON_EXE) doc/plot_core.py $(BUILD)/layout/core.gds doc/core.png --width 1200 --turn
	$(PYTHON_EXE) doc/plot_core.py $(BUILD)/layout/channel.gds doc/strip.png --width 1600 --turn
	$(PYTHON_EXE) doc/plot_core.py $(BUILD)/layout/pair.gds doc/pair_join.png --width 500 --window 0 255 40 315

clean:
	rm -rf $(BUILD)
