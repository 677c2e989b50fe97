#!/usr/bin/env python3
"""Conversion timing of a siecol column, read from timing.toml, and the RTL package typed out from it."""

import argparse
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE / "timing.toml"
PACKAGE = HERE.parent / "rtl" / "timing_pkg.sv"


class TimingError(ValueError):
    pass


def load(path=SOURCE):
    """The timing as a dict of sections; a missing or inconsistent entry raises TimingError."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read {path}: {error}") from error
    wanted = {
        "clock": ["period_ns", "edge_ns"],
        "ramp": ["step_mv", "step_down_mv", "edge_ns", "arm"],
        "analog": ["autozero", "step", "ramp_cycles", "transfer_delay"],
        "digital": ["autozero", "reset_step", "reset_cycles", "signal_step", "signal_cycles", "transfer_delay",
                    "counter_bits"],
        "bench": ["signal_cycles"],
    }
    for section, keys in wanted.items():
        for key in keys:
            value = data.get(section, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise TimingError(f"{path}: [{section}] {key} is missing or not a positive number")
    analog, digital = data["analog"], data["digital"]
    if not analog["autozero"] < analog["step"]:
        raise TimingError(f"{path}: the analog ramp steps before auto-zero ends")
    if not digital["autozero"] < digital["reset_step"]:
        raise TimingError(f"{path}: the reset ramp steps before auto-zero ends")
    if not digital["reset_step"] + digital["reset_cycles"] + digital["transfer_delay"] < digital["signal_step"]:
        raise TimingError(f"{path}: the signal ramp steps before the pixel's transfer")
    if not data["bench"]["signal_cycles"] <= digital["signal_cycles"]:
        raise TimingError(f"{path}: the benches' signal ramp is longer than the product's")
    return data


TIMING = load()

# CLOCK AND RAMP
PERIOD_NS = float(TIMING["clock"]["period_ns"])
CLOCK_EDGE_NS = float(TIMING["clock"]["edge_ns"])
STEP_MV = float(TIMING["ramp"]["step_mv"])
STEP_DOWN_MV = float(TIMING["ramp"]["step_down_mv"])
RAMP_EDGE_NS = float(TIMING["ramp"]["edge_ns"])
ARM = int(TIMING["ramp"]["arm"])

# ANALOG CDS
AUTOZERO = int(TIMING["analog"]["autozero"])
STEP = int(TIMING["analog"]["step"])
RAMP_CYCLES = int(TIMING["analog"]["ramp_cycles"])
LAST = STEP + RAMP_CYCLES
TRANSFER_DELAY = int(TIMING["analog"]["transfer_delay"])

# DIGITAL CDS
DCDS_AUTOZERO = int(TIMING["digital"]["autozero"])
RESET_STEP = int(TIMING["digital"]["reset_step"])
RESET_CYCLES = int(TIMING["digital"]["reset_cycles"])
RESET_END = RESET_STEP + RESET_CYCLES
SIGNAL_STEP = int(TIMING["digital"]["signal_step"])
SIGNAL_CYCLES = int(TIMING["digital"]["signal_cycles"])
DCDS_LAST = SIGNAL_STEP + SIGNAL_CYCLES
DCDS_TRANSFER_DELAY = int(TIMING["digital"]["transfer_delay"])
COUNTER_BITS = int(TIMING["digital"]["counter_bits"])

# DIGITAL CDS TRANSISTOR BENCHES
BENCH_SIGNAL_CYCLES = int(TIMING["bench"]["signal_cycles"])
BENCH_DCDS_LAST = SIGNAL_STEP + BENCH_SIGNAL_CYCLES


def package():
    """Text of rtl/timing_pkg.sv."""
    entries = [
        ("AUTOZERO", AUTOZERO, "analog CDS: az falls"),
        ("STEP", STEP, "analog CDS: ramp step"),
        ("RAMP_CYCLES", RAMP_CYCLES, "analog CDS: step to end"),
        ("ARM", ARM, "step to the first decision the lock accepts"),
        ("DCDS_AUTOZERO", DCDS_AUTOZERO, "digital CDS: az falls"),
        ("RESET_STEP", RESET_STEP, "digital CDS: reset ramp step"),
        ("RESET_CYCLES", RESET_CYCLES, "digital CDS: reset ramp length"),
        ("SIGNAL_STEP", SIGNAL_STEP, "digital CDS: signal ramp step"),
        ("SIGNAL_CYCLES", SIGNAL_CYCLES, "digital CDS: signal ramp length"),
        ("COUNTER_BITS", COUNTER_BITS, "column counter width"),
    ]
    width = max(len(name) for name, _, _ in entries)
    lines = [
        "// Conversion timing of a siecol column, in falling clock edges from the one that samples start.",
        "// Typed out by timing/timing.py from timing/timing.toml; edit those, not this file.",
        "`timescale 1ns / 1ps",
        "",
        "package siecol_timing;",
        "",
    ]
    lines += [f"    localparam int {name:<{width}} = {value};    // {note}" for name, value, note in entries]
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(PACKAGE))
    parser.add_argument("--check", action="store_true", help="fail if the file differs from what would be written")
    parser.add_argument("--get", metavar="NAME", help="print one constant of this module, such as BENCH_SIGNAL_CYCLES")
    args = parser.parse_args()
    if args.get:
        value = globals().get(args.get)
        if args.get.upper() != args.get or not isinstance(value, (int, float)) or isinstance(value, bool):
            sys.exit(f"timing: no constant {args.get}")
        print(value)
        return
    text = package()
    if args.check:
        if not Path(args.out).is_file() or Path(args.out).read_text() != text:
            sys.exit(f"timing: {args.out} differs from timing/timing.toml; run python3 timing/timing.py")
        return
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
