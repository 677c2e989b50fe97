"""Capacitance of the runs between the strip's leaves, from the extracted strip less its extracted leaves."""

import argparse
import re
import sys
from pathlib import Path

# Each leaf's ports on the nets that run between leaves, by their names in the strip
LEAVES = {
    "core": {"vout": "vout", "az": "az"},
    "reference": {"vout": "vout", "ref": "ref", "az": "az"},
    "latch": {"inn": "vout", "inp": "ref"},
}
NETS = ("vout", "ref", "az")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_capacitance(path):
    """Total parasitic capacitance on each net of the first subcircuit, in F."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    totals = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            totals.update({port: 0.0 for port in fields[2:]})
        elif keyword == ".ends":
            break
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor with too few fields")
            first, second = fields[1], fields[2]
            farads = value(fields[3])
            if first != second:
                totals[first] = totals.get(first, 0.0) + farads
                totals[second] = totals.get(second, 0.0) + farads
    if not inside:
        raise NetlistError(f"{path}: no subcircuit")
    return totals


def join_loads(strip, leaves):
    """Capacitance of each net between the leaves, in fF: the strip's total less the leaves' own."""
    strip_totals = net_capacitance(strip)
    loads = {}
    for net in NETS:
        if net not in strip_totals:
            raise NetlistError(f"{strip}: no net {net}")
        loads[net] = strip_totals[net]
    for leaf, ports in LEAVES.items():
        totals = net_capacitance(leaves[leaf])
        for port, net in ports.items():
            if port not in totals:
                raise NetlistError(f"{leaves[leaf]}: no port {port}")
            loads[net] -= totals[port]
    return {net: 1e15 * farads for net, farads in loads.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/extracted", help="where signoff extract wrote the netlists")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        loads = join_loads(folder / "channel.spice", {leaf: folder / f"{leaf}.spice" for leaf in LEAVES})
    except NetlistError as error:
        print(f"join_loads: {error}", file=sys.stderr)
        return 1
    for net, femtofarads in loads.items():
        print(f"{net} = {femtofarads:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
