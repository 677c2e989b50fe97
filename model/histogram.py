#!/usr/bin/env python3
"""Trip errors and codes of one column over many dark conversions, with the noise bench's terms."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import channel  # noqa: E402
import runs  # noqa: E402
from channel import timing  # noqa: E402

SEED = 7
SPAN = 60  # decisions either side of the noiseless trip

ANALOG_TERMS = ["az_sample_uv", "compare_uv", "flicker_uv", "column_uv", "latch_input_uv", "input_uv"]
DIGITAL_TERMS = ["dcds_compare_uv", "dcds_flicker_uv", "dcds_column_uv", "dcds_latch_uv", "dcds_uv"]


def decision_noise(count, length, compare_uv, latch_uv, correlation, generator):
    """Noise in mV at each decision of a ramp: the compare term correlated from clock to clock, the latch's white."""
    compare = np.empty((count, length))
    compare[:, 0] = generator.normal(0.0, compare_uv / 1000, size=count)
    innovation = math.sqrt(1 - correlation**2) * compare_uv / 1000
    for index in range(1, length):
        compare[:, index] = correlation * compare[:, index - 1] + generator.normal(0.0, innovation, size=count)
    return compare + generator.normal(0.0, latch_uv / 1000, size=compare.shape)


def first_rise(crossed):
    """Index of the first decision that reads crossed after one that did not, or -1; column 0 only arms."""
    rises = crossed[:, 1:] & ~crossed[:, :-1]
    return np.where(rises.any(axis=1), np.argmax(rises, axis=1) + 1, -1)


def ramp_edges(step, last):
    """Decisions of one ramp from the one before the lock arms, to SPAN past a dark trip or the ramp's end."""
    return range(step + timing.ARM - 1, min(step + timing.ARM + 2 * SPAN, last + 1))


# ANALOG CDS
def conversions(threshold_mv, frozen_uv, compare_uv, latch_uv, correlation, count, generator):
    """Trip errors in mV, NaN where a conversion locked nothing."""
    levels = np.array([channel.ramp_level_mv(edge, timing.STEP_MV) for edge in ramp_edges(timing.STEP, timing.LAST - 1)])
    frozen = generator.normal(0.0, frozen_uv / 1000, size=(count, 1))
    noise = decision_noise(count, len(levels), compare_uv, latch_uv, correlation, generator)
    edge = first_rise(levels - threshold_mv + frozen + noise > 0)
    return np.where(edge >= 0, levels[edge], np.nan)


def analog(params, terms, count):
    """Prints the analog figures and returns the trip errors of the conversions that locked."""
    # The auto-zero sample, the column's two samples and the flicker since auto-zero are drawn once per
    # conversion, the others at every decision.
    frozen = channel.total_noise_uv(terms["az_sample_uv"], terms["column_uv"], terms["flicker_uv"])
    correlation = channel.decision_correlation(params.tau_ns)
    threshold = channel.threshold_mv(params, 0.0, timing.STEP_MV)
    errors = conversions(threshold, frozen, terms["compare_uv"], terms["latch_input_uv"], correlation, count,
                         np.random.default_rng(SEED))
    locked = errors[~np.isnan(errors)]
    print(f"analog_conversions = {count}")
    print(f"analog_no_lock = {count - len(locked)}")
    print(f"analog_threshold_mv = {threshold:.4f}")
    print(f"analog_noiseless_trip_mv = {channel.convert(params, 0.0, timing.STEP_MV)[0]:.4f}")
    print(f"analog_mean_trip_mv = {locked.mean():.4f}")
    print(f"analog_sigma_uv = {1000 * locked.std():.1f}")
    print(f"analog_noise_bench_uv = {terms['input_uv']:.1f}")
    return locked


# DIGITAL CDS
def dcds_conversions(thresholds_mv, terms, correlation, count, generator):
    """Code errors in mV of dark digital conversions, NaN where either ramp locked nothing.

    The noise bench's compare, latch and column terms hold both decisions, so each decision takes them over
    the square root of two. The column is drawn once for each ramp and the flicker once per conversion.
    """
    per_decision = {name: terms[name] / math.sqrt(2) for name in ("dcds_compare_uv", "dcds_latch_uv", "dcds_column_uv")}
    flicker = generator.normal(0.0, terms["dcds_flicker_uv"] / 1000, size=(count, 1))
    ramps = [(timing.RESET_STEP, timing.RESET_END - 1), (timing.SIGNAL_STEP, timing.DCDS_LAST - 1)]
    steps = []
    for (step, last), threshold, shift in zip(ramps, thresholds_mv, [0.0, flicker]):
        edges = np.array(ramp_edges(step, last))
        levels = np.array([channel.dcds_ramp_level_mv(edge, timing.STEP_MV) for edge in edges])
        column = generator.normal(0.0, per_decision["dcds_column_uv"] / 1000, size=(count, 1))
        noise = decision_noise(count, len(levels), per_decision["dcds_compare_uv"], per_decision["dcds_latch_uv"],
                               correlation, generator)
        index = first_rise(levels - threshold + column + shift + noise > 0)
        steps.append(np.where(index >= 0, edges[index] - step, -1))
    reset, signal = steps
    return np.where((reset >= 0) & (signal >= 0), (signal - reset) * timing.STEP_MV, np.nan)


def digital(params, terms, count):
    """Prints the digital figures and returns the code errors of the conversions that gave a code."""
    correlation = channel.decision_correlation(params.tau_ns)
    thresholds = channel.dcds_thresholds_mv(params, 0.0, timing.STEP_MV)
    errors = dcds_conversions(thresholds, terms, correlation, count, np.random.default_rng(SEED))
    coded = errors[~np.isnan(errors)]
    print(f"dcds_conversions = {count}")
    print(f"dcds_no_code = {count - len(coded)}")
    print(f"dcds_reset_threshold_mv = {thresholds[0]:.4f}")
    print(f"dcds_signal_threshold_mv = {thresholds[1]:.4f}")
    print(f"dcds_noiseless_code_error_mv = {channel.convert_digital(params, 0.0, timing.STEP_MV).code_error_mv:.4f}")
    print(f"dcds_mean_code_error_mv = {coded.mean():.4f}")
    print(f"dcds_sigma_uv = {1000 * coded.std():.1f}")
    print(f"dcds_noise_bench_uv = {terms['dcds_uv']:.1f}")
    return coded


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/siecol", help="folder of a signoff run")
    parser.add_argument("--mode", choices=["analog", "digital", "both"], default="both")
    parser.add_argument("--count", type=int, default=100_000)
    parser.add_argument("--out", default="doc/histogram.png")
    args = parser.parse_args()
    if args.count < 1:
        parser.error("--count must be at least 1")
    modes = ["analog", "digital"] if args.mode == "both" else [args.mode]
    wanted = {"analog": ANALOG_TERMS, "digital": DIGITAL_TERMS}

    try:
        params = runs.parameters(args.run)
        terms = {mode: {name: runs.bench_figure(args.run, "noise", name) for name in wanted[mode]} for mode in modes}
    except runs.RunError as error:
        sys.exit(f"histogram: {error}")

    results = {}
    for mode in modes:
        convert = analog if mode == "analog" else digital
        try:
            results[mode] = convert(params, terms[mode], args.count)
        except ValueError as error:
            sys.exit(f"histogram: {mode} CDS, {error}")
        if not len(results[mode]):
            sys.exit(f"histogram: no {mode} CDS conversion of {args.count} gave a result")

    # PLOT
    figure, axes = plt.subplots(1, len(modes), figsize=(5.5 * len(modes), 3.4), squeeze=False)
    for axis, (mode, errors) in zip(axes[0], results.items()):
        codes, counts = np.unique(np.round(errors / timing.STEP_MV).astype(int), return_counts=True)
        axis.bar(codes * timing.STEP_MV, counts, width=0.8 * timing.STEP_MV)
        quantity = "trip error" if mode == "analog" else "code error"
        axis.set_xlabel(f"{quantity} (mV)")
        axis.set_ylabel("conversions")
        axis.set_title(f"model, {mode} CDS, dark pixel at tt, {args.count} conversions, sigma "
                       f"{1000 * errors.std():.0f} uV", fontsize=9)
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
