here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(here)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/seq.sdc
export SEQ_SDC = $(here)/seq.sdc

# CORNERS
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

# SEEDS
export OR_SEED = 1
