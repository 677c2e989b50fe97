#!/usr/bin/env python3
"""Plots the sink current against column voltage at each corner from the sink bench's sweeps."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/siecol/spec/sink", help="the sink bench's run folders")
    parser.add_argument("--out", default="doc/sink.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        path = Path(args.runs, corner, "sink_sweep.txt")
        if not path.is_file():
            sys.exit(f"plot_sink: no sweep at {path}; run the sink bench at {corner} first")
        sweep = np.loadtxt(path)
        if sweep.ndim != 2 or sweep.shape[1] < 2 or len(sweep) < 10:
            sys.exit(f"plot_sink: {path} is not a sweep of column voltage and current")
        axis.plot(sweep[:, 0], 1e6 * sweep[:, 1], label=corner)
    axis.axvline(0.5, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("column voltage (V)")
    axis.set_ylabel("sink current (uA)")
    axis.set_title("column sink, extracted core, signoff sink bench", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
