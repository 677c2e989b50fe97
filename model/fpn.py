#!/usr/bin/env python3
"""Column fixed-pattern noise of a 2,000-column array from the offset spread and the sink's output resistance."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402

COLUMNS = 2000
SEED = 11
COLUMN_CENTRE_V = 1.0
COLUMN_SPREAD_V = 0.5  # reset levels over the array
SIGNALS_MV = [0.0, 50.0, 100.0, 150.0, 200.0]

# Figure prefix and offset row of each mode
MODES = {"analog": ("analog", "offset"), "digital": ("dcds", "dcds_offset")}


def sink_error_mv(sweep, column_v, signal_mv, pixel_rout_kohm):
    """Column swing lost in mV as the sink current falls with the column: r_pix (I(V) - I(V - s))."""
    current_ua = 1e6 * np.interp(column_v, sweep[:, 0], sweep[:, 1])
    lower_ua = 1e6 * np.interp(column_v - signal_mv / 1000, sweep[:, 0], sweep[:, 1])
    return -pixel_rout_kohm * (current_ua - lower_ua)


def inputs(run, modes):
    """Offset spread of each mode, the pixel's output resistance and the sink sweep at tt; RunError if one is missing."""
    spreads = {mode: runs.spread(run, MODES[mode][1]) for mode in modes}
    runs.parameters(run)
    try:
        fitted = json.loads(Path(run, "spec", "model", "tt", "params.json").read_text())
        pixel_rout_kohm = float(fitted["pixel_rout_kohm"])
    except (KeyError, TypeError, ValueError) as error:
        raise runs.RunError(f"no pixel_rout_kohm in the model bench's params.json: {error}") from error
    sweep_path = Path(run, "spec", "sink", "tt", "sink_sweep.txt")
    if not sweep_path.is_file():
        raise runs.RunError(f"no {sweep_path}")
    try:
        sweep = np.loadtxt(sweep_path, ndmin=2)
    except ValueError as error:
        raise runs.RunError(f"{sweep_path}: {error}") from error
    lowest = COLUMN_CENTRE_V - COLUMN_SPREAD_V / 2 - max(SIGNALS_MV) / 1000
    highest = COLUMN_CENTRE_V + COLUMN_SPREAD_V / 2
    if sweep.shape[1] < 2 or not np.isfinite(sweep).all() or sweep[0, 0] > lowest or sweep[-1, 0] < highest:
        raise runs.RunError(f"{sweep_path} does not cover {lowest:.2f} to {highest:.2f} V with finite currents")
    return spreads, pixel_rout_kohm, sweep


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/siecol", help="folder of a signoff run")
    parser.add_argument("--mode", choices=["analog", "digital", "both"], default="both")
    parser.add_argument("--out", default="doc/fpn.png")
    args = parser.parse_args()
    modes = ["analog", "digital"] if args.mode == "both" else [args.mode]

    try:
        spreads, pixel_rout_kohm, sweep = inputs(args.run, modes)
    except runs.RunError as error:
        sys.exit(f"fpn: {error}")

    # The same columns in both modes: one draw of reset levels, one of unit offsets.
    generator = np.random.default_rng(SEED)
    unit_offset = generator.normal(0.0, 1.0, COLUMNS)
    column_v = COLUMN_CENTRE_V + COLUMN_SPREAD_V * (generator.random(COLUMNS) - 0.5)
    sinks = {signal: sink_error_mv(sweep, column_v, signal, pixel_rout_kohm) for signal in SIGNALS_MV}

    print(f"pixel_rout_kohm = {pixel_rout_kohm:.2f}")
    results = {}
    for mode in modes:
        prefix = MODES[mode][0]
        mean, sigma = spreads[mode]
        column_offset = mean + sigma * unit_offset
        print(f"{prefix}_offset_mean_uv = {1000 * mean:.1f}")
        print(f"{prefix}_offset_sigma_uv = {1000 * sigma:.1f}")
        rows = []
        for signal in SIGNALS_MV:
            sink = sinks[signal]
            total = column_offset + sink
            rows.append((signal, 1000 * total.std(), 1000 * sink.std()))
            name = f"{signal:.0f}mv"
            print(f"{prefix}_fpn_{name}_uv = {1000 * total.std():.2f}")
            print(f"{prefix}_sink_part_{name}_uv = {1000 * sink.std():.3f}")
            print(f"{prefix}_sink_mean_{name}_uv = {1000 * sink.mean():.2f}")
        results[mode] = (column_offset + sinks[max(SIGNALS_MV)], rows)

    # PLOT
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for (mode, (full, rows)), colour in zip(results.items(), ["C0", "C1"]):
        label = "analog CDS" if mode == "analog" else "digital CDS"
        left.plot(np.arange(COLUMNS), full, ".", markersize=1.5, color=colour, label=label)
        right.plot([row[0] for row in rows], [row[1] for row in rows], "o-", color=colour,
                   label=f"{label}, offset and sink")
    right.plot(SIGNALS_MV[1:], [1000 * sinks[signal].std() for signal in SIGNALS_MV[1:]], "s-", color="C2",
               label="sink alone")
    left.set_xlabel("column")
    left.set_ylabel(f"column error at {max(SIGNALS_MV):.0f} mV (mV)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7, markerscale=5)
    right.set_yscale("log")
    right.set_xlabel("signal (mV)")
    right.set_ylabel("column FPN, sigma (uV)")
    right.grid(True, alpha=0.3, which="both")
    right.legend(fontsize=7)
    figure.suptitle(f"model, {COLUMNS} columns at tt, column levels over {COLUMN_SPREAD_V} V", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
