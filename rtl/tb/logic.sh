#!/bin/bash
set -u -o pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

rtl=(rtl/timing_pkg.sv rtl/seq.sv rtl/counter.sv rtl/column.sv)

# Ramp lengths of the column bench, as RAMP_CYCLES:SIGNAL_CYCLES: short ones,
# a pair that puts the end edges of both modes on a power of two (256 and 512
# with the present steps), and the product's from the timing package.
ramps=(24:24 128:128 128:192 product)

# Tool output is echoed indented and with "=" turned into ":", so that no
# line of it can read as a figure or as an error of this bench.
echo_log() {
    sed -e 's/=/:/g' -e 's/^/    /' "$1"
}

fail() {
    echo "logic bench failed: $1"
    exit 1
}

# The testbench comes after the package that it imports.
compile() {
    local name=$1 bench=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" "${rtl[@]}" "$bench" >"$out/$name.compile.log" 2>&1; then
        echo_log "$out/$name.compile.log"
        fail "$name does not compile"
    fi
    if grep -qi "sorry" "$out/$name.compile.log"; then
        echo_log "$out/$name.compile.log"
        fail "$name uses a construct that Icarus does not support"
    fi
    echo_log "$out/$name.compile.log"
}

simulate() {
    local name=$1
    if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        echo_log "$out/$name.log"
        fail "$name stopped before its end"
    fi
}

# Prints the number after "NAME = " on the one line that has it.
figure() {
    local log=$1 name=$2
    local values
    values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ "$(printf '%s\n' "$values" | grep -c .)" = 1 ] || return 1
    echo "$values"
}

# TIMING PACKAGE
# The benches take every edge from rtl/timing_pkg.sv, so it must match timing/timing.toml.
if ! python3 timing/timing.py --check >"$out/timing.log" 2>&1; then
    echo_log "$out/timing.log"
    fail "rtl/timing_pkg.sv is not the one timing/timing.toml gives"
fi

# COLUMN BENCH
failures=0
for pair in "${ramps[@]}"; do
    if [ "$pair" = product ]; then
        name=column_tb_product
        lengths="the product ramp lengths"
        compile "$name" rtl/tb/column_tb.sv -s column_tb
    else
        ramp=${pair%%:*}
        signal=${pair##*:}
        name=column_tb_${ramp}_$signal
        lengths="RAMP_CYCLES $ramp, SIGNAL_CYCLES $signal"
        compile "$name" rtl/tb/column_tb.sv -s column_tb -P "column_tb.RAMP_CYCLES=$ramp" -P "column_tb.SIGNAL_CYCLES=$signal"
    fi
    simulate "$name"
    count=$(figure "$out/$name.log" failures) || { echo_log "$out/$name.log"; fail "$name printed no failure count"; }
    checks=$(figure "$out/$name.log" checks) || { echo_log "$out/$name.log"; fail "$name printed no check count"; }
    [ "$checks" -gt 0 ] || fail "$name made no checks"
    grep -v -e '^failures = ' -e '^checks = ' -e '\$finish called' "$out/$name.log" | sed -e 's/=/:/g' -e 's/^/    /'
    echo "column_tb at $lengths: $count of $checks checks failed"
    failures=$((failures + count))
done

# RESET TEST
compile column_reset_tb rtl/tb/column_reset_tb.sv -s column_reset_tb
simulate column_reset_tb
unknown=$(figure "$out/column_reset_tb.log" unknown_outputs) || { echo_log "$out/column_reset_tb.log"; fail "column_reset_tb printed no count of unknown outputs"; }
grep -v -e '^unknown_outputs = ' -e '\$finish called' "$out/column_reset_tb.log" | sed -e 's/=/:/g' -e 's/^/    /'

echo "failures = $failures"
echo "unknown_outputs = $unknown"
