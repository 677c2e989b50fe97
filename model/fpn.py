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


def sink_error_mv(sweep, column_v, signal_mv, pixel_rout_kohm):
    """Column swing lost in mV as the sink current falls with the column: r_pix (I(V) - I(V - s))."""
    current_ua = 1e6 * np.interp(column_v, sweep[:, 0], sweep[:, 1])
    lower_ua = 1e6 * np.interp(column_v - signal_mv / 1000, sweep[:, 0], sweep[:, 1])
    return -pixel_rout_kohm * (current_ua - lower_ua)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/siecol", help="folder of a signoff run")
    parser.add_argument("--out", default="doc/fpn.png")
    args = parser.parse_args()

    try:
        offset_mean, offset_sigma = runs.spread(args.run, "offset")
        runs.parameters(args.run)
        fitted = json.loads(Path(args.run, "spec", "model", "tt", "params.json").read_text())
        pixel_rout_kohm = float(fitted["pixel_rout_kohm"])
    except (runs.RunError, KeyError, ValueError) as error:
        sys.exit(f"fpn: {error}")
    sweep_path = Path(args.run, "spec", "sink", "tt", "sink_sweep.txt")
    if not sweep_path.is_file():
        sys.exit(f"fpn: no {sweep_path}")
    sweep = np.loadtxt(sweep_path)
    lowest = COLUMN_CENTRE_V - COLUMN_SPREAD_V / 2 - max(SIGNALS_MV) / 1000
    if sweep.ndim != 2 or sweep[0, 0] > lowest or sweep[-1, 0] < COLUMN_CENTRE_V + COLUMN_SPREAD_V / 2:
        sys.exit(f"fpn: {sweep_path} does not cover {lowest:.2f} to {COLUMN_CENTRE_V + COLUMN_SPREAD_V / 2:.2f} V")

    generator = np.random.default_rng(SEED)
    column_offset = generator.normal(offset_mean, offset_sigma, COLUMNS)
    column_v = COLUMN_CENTRE_V + COLUMN_SPREAD_V * (generator.random(COLUMNS) - 0.5)

    print(f"offset_mean_uv = {1000 * offset_mean:.1f}")
    print(f"offset_sigma_uv = {1000 * offset_sigma:.1f}")
    print(f"pixel_rout_kohm = {pixel_rout_kohm:.2f}")
    rows = []
    for signal in SIGNALS_MV:
        sink = sink_error_mv(sweep, column_v, signal, pixel_rout_kohm)
        total = column_offset + sink
        rows.append((signal, 1000 * total.std(), 1000 * sink.std(), 1000 * sink.mean()))
        name = f"{signal:.0f}mv"
        print(f"fpn_{name}_uv = {1000 * total.std():.2f}")
        print(f"sink_part_{name}_uv = {1000 * sink.std():.3f}")
        print(f"sink_mean_{name}_uv = {1000 * sink.mean():.2f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    full = column_offset + sink_error_mv(sweep, column_v, max(SIGNALS_MV), pixel_rout_kohm)
    left.plot(np.arange(COLUMNS), full, ".", markersize=1.5)
    left.set_xlabel("column")
    left.set_ylabel(f"trip error at {max(SIGNALS_MV):.0f} mV (mV)")
    left.grid(True, alpha=0.3)
    signals = [row[0] for row in rows]
    right.plot(signals, [row[1] for row in rows], "o-", label="offset and sink")
    right.plot(signals[1:], [row[2] for row in rows[1:]], "s-", label="sink alone")
    right.set_yscale("log")
    right.set_xlabel("signal (mV)")
    right.set_ylabel("column FPN, sigma (uV)")
    right.grid(True, alpha=0.3, which="both")
    right.legend(fontsize=8)
    figure.suptitle(f"model, {COLUMNS} columns at tt, column levels over {COLUMN_SPREAD_V} V", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
