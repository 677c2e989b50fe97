#!/usr/bin/env python3
"""Trip codes of one column over many dark conversions, with the noise bench's terms."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import channel  # noqa: E402
import runs  # noqa: E402

STEP_MV = 0.25
SEED = 7
SPAN = 60  # decisions either side of the noiseless trip


def conversions(threshold_mv, frozen_uv, compare_uv, latch_uv, correlation, count, generator):
    """Trip errors in mV, NaN where a conversion locked nothing."""
    first = channel.LOCK_FIRST
    levels = np.array([channel.ramp_level_mv(edge, STEP_MV) for edge in range(first - 1, first + 2 * SPAN)])
    margin = levels - threshold_mv

    frozen = generator.normal(0.0, frozen_uv / 1000, size=(count, 1))
    compare = np.empty((count, len(levels)))
    compare[:, 0] = generator.normal(0.0, compare_uv / 1000, size=count)
    innovation = math.sqrt(1 - correlation**2) * compare_uv / 1000
    for index in range(1, len(levels)):
        compare[:, index] = correlation * compare[:, index - 1] + generator.normal(0.0, innovation, size=count)
    latch = generator.normal(0.0, latch_uv / 1000, size=compare.shape)

    crossed = margin + frozen + compare + latch > 0
    rises = crossed[:, 1:] & ~crossed[:, :-1]
    locked = rises.any(axis=1)
    edge = np.argmax(rises, axis=1) + 1
    errors = np.where(locked, levels[edge], np.nan)
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/siecol", help="folder of a signoff run")
    parser.add_argument("--count", type=int, default=100_000)
    parser.add_argument("--out", default="doc/histogram.png")
    args = parser.parse_args()

    try:
        params = runs.parameters(args.run)
        noise = runs.bench_figures(args.run, "noise")
        terms = {name: noise[name] for name in ("az_sample_uv", "column_uv", "compare_uv", "latch_input_uv", "input_uv")}
    except KeyError as error:
        sys.exit(f"histogram: the noise bench printed no {error}")
    except runs.RunError as error:
        sys.exit(f"histogram: {error}")

    # The frozen terms are sampled once per conversion, the others at every decision.
    frozen = channel.total_noise_uv(terms["az_sample_uv"], terms["column_uv"])
    correlation = channel.decision_correlation(params.tau_ns)
    threshold = channel.threshold_mv(params, 0.0, STEP_MV)
    generator = np.random.default_rng(SEED)
    errors = conversions(threshold, frozen, terms["compare_uv"], terms["latch_input_uv"], correlation,
                         args.count, generator)

    locked = errors[~np.isnan(errors)]
    noiseless = channel.convert(params, 0.0, STEP_MV)[0]
    spread_uv = 1000 * locked.std()
    print(f"conversions = {args.count}")
    print(f"no_lock = {args.count - len(locked)}")
    print(f"threshold_mv = {threshold:.4f}")
    print(f"noiseless_trip_mv = {noiseless:.4f}")
    print(f"mean_trip_mv = {locked.mean():.4f}")
    print(f"sigma_uv = {spread_uv:.1f}")
    print(f"noise_bench_input_uv = {terms['input_uv']:.1f}")

    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    codes, counts = np.unique(np.round(locked / STEP_MV).astype(int), return_counts=True)
    axis.bar(codes * STEP_MV, counts, width=0.8 * STEP_MV)
    axis.set_xlabel("trip error (mV)")
    axis.set_ylabel("conversions")
    axis.set_title(f"model, dark pixel at tt, {args.count} conversions, sigma {spread_uv:.0f} uV", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
