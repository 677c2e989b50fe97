here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = column
export DESIGN_NICKNAME = column
export PLATFORM = sky130hd

# SOURCES
# slang reads every file in one call, the timing package first.
rtl = $(here)/../rtl
export VERILOG_FILES = $(rtl)/timing_pkg.sv $(rtl)/seq.sv $(rtl)/counter.sv $(rtl)/column.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/column.sdc
export COLUMN_SDC = $(here)/column.sdc

# CORNERS
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# CLOCK TREE
# The stock buffer choice put five clkbuf_16 on 47 flops, 85 uW of the 193 uW at tt. Small buffers
# drive this tree with 51 uW and leave the slack positive.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

# SEEDS
export OR_SEED = 1
