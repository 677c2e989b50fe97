#!/bin/bash
set -u -o pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Ramp lengths of the sequencer bench: short, a power-of-two end count, and the default.
ramps=(24 128 2112)

# Tool output is echoed indented and with "=" turned into ":", so that no
# line of it can read as a figure or as an error of this bench.
echo_log() {
    sed -e 's/=/:/g' -e 's/^/    /' "$1"
}

fail() {
    echo "logic bench failed: $1"
    exit 1
}

compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" rtl/seq.sv >"$out/$name.compile.log" 2>&1; then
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

# SEQUENCER BENCH
failures=0
for ramp in "${ramps[@]}"; do
    name=seq_tb_$ramp
    compile "$name" -s seq_tb -P "seq_tb.RAMP_CYCLES=$ramp" rtl/tb/seq_tb.sv
    simulate "$name"
    count=$(figure "$out/$name.log" failures) || { echo_log "$out/$name.log"; fail "$name printed no failure count"; }
    checks=$(figure "$out/$name.log" checks) || { echo_log "$out/$name.log"; fail "$name printed no check count"; }
    [ "$checks" -gt 0 ] || fail "$name made no checks"
    grep -v -e '^failures = ' -e '^checks = ' -e '\$finish called' "$out/$name.log" | sed -e 's/=/:/g' -e 's/^/    /'
    echo "seq_tb at RAMP_CYCLES $ramp: $count of $checks checks failed"
    failures=$((failures + count))
done

# RESET TEST
compile seq_reset_tb -s seq_reset_tb rtl/tb/seq_reset_tb.sv
simulate seq_reset_tb
unknown=$(figure "$out/seq_reset_tb.log" unknown_outputs) || { echo_log "$out/seq_reset_tb.log"; fail "seq_reset_tb printed no count of unknown outputs"; }
grep -v -e '^unknown_outputs = ' -e '\$finish called' "$out/seq_reset_tb.log" | sed -e 's/=/:/g' -e 's/^/    /'

echo "failures = $failures"
echo "unknown_outputs = $unknown"
