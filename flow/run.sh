#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base

# RUN FOLDER
# HOME points into the run folder so that no tool picks up a user's settings.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/home
mkdir -p "$work"/home
export HOME=$work/home
export FLOW_HOME=$flow_home

# POST-CTS REPAIR
# The port budgets follow the built tree, so the SDC is read again before the
# timing repair that the flow would otherwise run inside CTS.
cat > "$work"/post_cts.tcl <<'EOF'
set ::clock_tree_built 1
source $::env(SEQ_SDC)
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
set results $::env(SEQ_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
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
export SEQ_RESULTS=$results SEQ_SDC=$root/flow/seq.sdc
export SLOW_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
if ! openroad -no_init -exit -threads 2 "$work"/figures.tcl > "$work"/figures.log 2>&1; then
    sed -e 's/=/:/g' -e 's/^/    /' "$work"/figures.log
    echo "flow: Error, the timing session on the final database failed" >&2
    exit 1
fi
sed -e 's/=/:/g' -e 's/^/    /' "$work"/figures.log

# Prints the fields after "figure NAME" on the one line that has them.
figure() {
    local lines
    lines=$(sed -n "s/^figure $1 //p" "$work"/figures.log)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
        echo "flow: Error, no single figure $1 in figures.log" >&2
        exit 1
    fi
    echo "$lines"
}

route_log=$work/logs/sky130hd/seq/base/5_2_route.log
route_drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -1)
if [ -z "$route_drc" ]; then
    echo "flow: Error, the router's last violation count is missing from $route_log" >&2
    exit 1
fi
antenna=$(figure antenna)
slew=$(figure slew)
capacitance=$(figure capacitance)
size=$(figure area)
slow=$(figure slack_slow)
fast=$(figure slack_fast)
read -r area cells <<< "$size"
read -r setup_slow hold_slow <<< "$slow"
read -r setup_fast hold_fast <<< "$fast"

echo "routing DRC $route_drc, antenna $antenna, max slew $slew, max capacitance $capacitance"
echo "setup slack slow $setup_slow ns, fast $setup_fast ns; hold slack slow $hold_slow ns, fast $hold_fast ns"
echo "violations = $(( route_drc + antenna + slew + capacitance ))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "area_um2 = $area"
echo "cells = $cells"
