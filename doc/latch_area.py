#!/usr/bin/env python3
"""Sums the device footprints of the latch's schematic, as a floor for its area until it is drawn."""

import argparse
import re
from pathlib import Path

# Footprint margins in um: diffusion and contacts past the gate for a MOSFET, the heads of a
# res_high_po, and the enclosure of a MIM plate. Wells, guard rings and wiring are not counted.
MOS_EXTRA_W, MOS_EXTRA_L = 0.0, 1.0
RES_EXTRA_L, RES_EXTRA_W = 4.0, 1.0
MIM_EXTRA = 1.0


def footprint_um2(line):
    sizes = dict(re.findall(r"\b(w|l)=([\d.]+)", line))
    width, length = float(sizes["w"]), float(sizes["l"])
    if "cap_mim" in line:
        return (width + MIM_EXTRA) * (length + MIM_EXTRA)
    if "res_" in line:
        return (width + RES_EXTRA_W) * (length + RES_EXTRA_L)
    return (width + MOS_EXTRA_W) * (length + MOS_EXTRA_L)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="cells/latch.spice")
    args = parser.parse_args()
    devices = [line for line in Path(args.netlist).read_text().splitlines() if line.upper().startswith("X")]
    total = sum(footprint_um2(line) for line in devices)
    print(f"devices = {len(devices)}")
    print(f"footprint_um2 = {total:.0f}")


if __name__ == "__main__":
    main()
