#!/usr/bin/env python3
"""Plots the model's trip error against column swing at each corner, with the channel bench's conversions."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import channel  # noqa: E402
import figures  # noqa: E402
import runs  # noqa: E402
from channel import timing  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SWINGS_MV = [0.0, 5.0, 10.0, 20.0, 50.0, 100.0, 150.0, 200.0]


def transistor_points(run, corner):
    """(swing, trip error) of each conversion of the channel bench at a corner, in mV."""
    found = runs.bench_figures(run, "channel", corner)
    source = Path(run, "spec", "channel", corner, "run.log")
    try:
        swings = [1000 * (figures.single(found, f"col_reset{index}", source)
                          - figures.single(found, f"col_signal{index}", source))
                  for index in range(1, 4) if f"col_reset{index}" in found]
    except figures.FigureError as error:
        raise runs.RunError(str(error)) from error
    errors = found.get("trip_error_mv", [])
    if len(errors) != len(swings) or not errors:
        raise runs.RunError(f"{source}: {len(errors)} trip errors against {len(swings)} column swings")
    return list(zip(swings, errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/siecol", help="folder of a signoff run")
    parser.add_argument("--out", default="doc/trip.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        try:
            params = runs.parameters(args.run, corner)
            points = transistor_points(args.run, corner)
        except runs.RunError as error:
            sys.exit(f"plot_trip: {error}")
        thresholds = [channel.threshold_mv(params, swing, timing.STEP_MV) for swing in SWINGS_MV]
        for swing, threshold in zip(SWINGS_MV, thresholds):
            print(f"{corner} swing {swing:g} mV: model threshold {threshold:.3f} mV")
        axis.fill_between(SWINGS_MV, thresholds, [value + timing.STEP_MV for value in thresholds], color=colour,
                          alpha=0.25, label=f"model, {corner}")
        axis.plot([swing for swing, _ in points], [error for _, error in points], "o", color=colour,
                  label=f"transistors, {corner}")
    axis.set_xlabel("column swing (mV)")
    axis.set_ylabel("trip error (mV)")
    axis.set_title("trip error: model band (one ramp step) and channel bench", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
