#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# RUN FOLDER
# HOME points into the run folder so that no tool picks up a user's settings.
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/column/base
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/home
rm -f "$work"/power.vcd "$work"/power.vvp
mkdir -p "$work"/home
export HOME=$work/home
export FLOW_HOME=$flow_home

# Tool output is echoed indented and with "=" turned into ":", so that no
# line of it can read as a figure.
echo_log() {
    sed -e 's/=/:/g' -e 's/^/    /' "$1"
}

# POST-CTS REPAIR
# The port budgets follow the built tree, so the SDC is read again before the
# timing repair that the flow would otherwise run inside CTS.
cat > "$work"/post_cts.tcl <<'EOF'
set ::clock_tree_built 1
source $::env(COLUMN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# FLOW
start=$(date +%s)
if ! make -f "$flow_home"/Makefile DESIGN_CONFIG="$root"/flow/config.mk \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work"/flow.log 2>&1; then
    echo "flow: OpenROAD flow failed after $(( $(date +%s) - start )) s, log in $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# FIGURES
# A fresh session on the final database, both corners and the SPEF of the final extraction.
cat > "$work"/figures.tcl <<'EOF'
set results $::env(COLUMN_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(COLUMN_SDC)
read_spef $results/6_final.spef

set block [ord::get_db_block]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ni {CORE CORE_ANTENNACELL CORE_TIEHIGH CORE_TIELOW BLOCK}} continue
    if {[string match *decap* [$master getName]]} continue
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    incr cells
}
set die [$block getDieArea]
puts [format "figure area %.1f %d" $area $cells]
puts [format "figure die %.2f %.2f" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

puts "figure antenna [check_antennas]"
# Both counts cover every scene loaded. The fanout count crashes this OpenSTA, and
# sky130hd's Liberty sets no fanout limit, so it is left out.
puts "figure slew [sta::max_slew_violation_count]"
puts "figure capacitance [sta::max_capacitance_violation_count]"
foreach corner [sta::scenes] {
    set setup [sta::time_sta_ui [sta::worst_slack_scene $corner max]]
    set hold [sta::time_sta_ui [sta::worst_slack_scene $corner min]]
    puts [format "figure slack_%s %.3f %.3f" $corner $setup $hold]
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
check_setup -verbose
EOF
export COLUMN_RESULTS=$results COLUMN_SDC=$root/flow/column.sdc
export SLOW_LIB=$cells/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB=$cells/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
if ! openroad -no_init -exit -threads 2 "$work"/figures.tcl > "$work"/figures.log 2>&1; then
    echo_log "$work"/figures.log
    echo "flow: Error, the timing session on the final database failed" >&2
    exit 1
fi
echo_log "$work"/figures.log

# Prints the fields after "figure NAME" on the one line of LOG that has them.
figure() {
    local log=$1 name=$2
    local lines
    lines=$(sed -n "s/^figure $name //p" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
        echo "flow: Error, no single figure $name in $log" >&2
        exit 1
    fi
    echo "$lines"
}

route_log=$work/logs/sky130hd/column/base/5_2_route.log
route_drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -1)
if [ -z "$route_drc" ]; then
    echo "flow: Error, the router's last violation count is missing from $route_log" >&2
    exit 1
fi
antenna=$(figure "$work"/figures.log antenna)
slew=$(figure "$work"/figures.log slew)
capacitance=$(figure "$work"/figures.log capacitance)
size=$(figure "$work"/figures.log area)
slow=$(figure "$work"/figures.log slack_slow)
fast=$(figure "$work"/figures.log slack_fast)
read -r area cells_placed <<< "$size"
read -r setup_slow hold_slow <<< "$slow"
read -r setup_fast hold_fast <<< "$fast"

# GATE-LEVEL RUN
# The routed netlist with the kit's functional cell models (flops with a unit
# delay) converts one mid-scale pixel in digital CDS and one in analog CDS, and
# writes the activity that the power report reads.
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_tb -o "$work"/power.vvp \
        "$cells"/verilog/primitives.v "$cells"/verilog/sky130_fd_sc_hd.v \
        "$root"/rtl/timing_pkg.sv "$results"/6_final.v "$root"/flow/power_tb.sv \
        > "$work"/power_compile.log 2>&1; then
    echo_log "$work"/power_compile.log
    echo "flow: Error, the routed netlist does not compile with the cell models" >&2
    exit 1
fi
if ! vvp -n "$work"/power.vvp +vcd="$work"/power.vcd > "$work"/power_sim.log 2>&1; then
    echo_log "$work"/power_sim.log
    echo "flow: Error, the gate-level run stopped before its end" >&2
    exit 1
fi
echo_log "$work"/power_sim.log
if ! grep -qx "gate-level failures: 0" "$work"/power_sim.log || [ ! -s "$work"/power.vcd ]; then
    echo "flow: Error, the routed netlist did not convert as the RTL does, so its activity is not used" >&2
    exit 1
fi

# POWER
# The typical Liberty with the final SPEF and the activity of the gate-level run.
cat > "$work"/power.tcl <<'EOF'
read_db $::env(COLUMN_RESULTS)/6_final.odb
read_liberty $::env(TYPICAL_LIB)
set ::clock_tree_built 1
read_sdc $::env(COLUMN_SDC)
read_spef $::env(COLUMN_RESULTS)/6_final.spef
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "figure power %.6g" $total]
EOF
export TYPICAL_LIB=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib POWER_VCD=$work/power.vcd
if ! openroad -no_init -exit -threads 2 "$work"/power.tcl > "$work"/power.log 2>&1; then
    echo_log "$work"/power.log
    echo "flow: Error, the power session on the final database failed" >&2
    exit 1
fi
echo_log "$work"/power.log
power_w=$(figure "$work"/power.log power)

echo "routing DRC $route_drc, antenna $antenna, max slew $slew, max capacitance $capacitance"
echo "setup slack slow $setup_slow ns, fast $setup_fast ns; hold slack slow $hold_slow ns, fast $hold_fast ns"
echo "power at the typical Liberty (tt, 25 C, 1.80 V), final SPEF, activity of the gate-level run of 6_final.v:" \
     "one digital CDS and one analog CDS conversion of a mid-scale pixel"
echo "violations = $(( route_drc + antenna + slew + capacitance ))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "area_um2 = $area"
echo "cells = $cells_placed"
# typical Liberty, activity of one digital and one analog conversion (see the line above)
echo "power_uw = $(python3 -c "print(round($power_w * 1e6, 3))")"
