#!/usr/bin/env python3
"""Traces vout's supply gain in compare to the core's devices: every supply terminal of the core gets a
source of its own, the gates are held at their auto-zero levels, and an .ac from each source in turn gives
its share of vout's move. The pair's and the mirror's conductances then give the same gain by hand, and
the gain that the circuit would have if M1's drain conductance were M2's."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402

DEVICE = re.compile(r"fet_01v8")
TERMINALS = ("d", "g", "s", "b")
PAIR = {"xm1": "nfet_01v8_lvt", "xm2": "nfet_01v8_lvt", "xm3": "pfet_01v8", "xm4": "pfet_01v8"}
PARAMETERS = ("gm", "gds", "gmbs", "id", "vds")
FREQUENCY = "1k"  # far below the output pole, with the gates held by sources


def split_supply(netlist, cell="core"):
    """The cell's subcircuit renamed CELL_split, with the vdd terminal of every MOS on a port of its own
    (vdd_TERMINAL_DEVICE), and g1 and g2 as ports after the cell's own. Returns its text and the supply ports."""
    lines, supplies, inside, found = [], [], False, False
    for line in netlist.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside, found = True, True
            header = fields
            continue
        if inside and fields[:1] == [".ends"]:
            inside = False
            held = [node for node in ("g1", "g2") if node not in header[2:]]
            lines.insert(0, " ".join([".subckt", f"{cell}_split", *header[2:], *held, *supplies]))
            lines.append(".ends")
            continue
        if inside and len(fields) > 5 and DEVICE.search(fields[5]):
            for position, terminal in enumerate(TERMINALS, 1):
                if fields[position] == "vdd":
                    fields[position] = f"vdd_{terminal}_{fields[0].lower()}"
                    supplies.append(fields[position])
            line = " ".join(fields)
        if inside:
            lines.append(line)
    if not found:
        raise bench.BenchError(f"no subcircuit {cell} in the netlist")
    if not supplies:
        raise bench.BenchError(f"no MOS of {cell} has a terminal on vdd")
    return "\n".join(lines), supplies


def supply_gain(small, m1_gds=None):
    """vout's move per volt of supply with the gates held and the tail current fixed, from the pair's and
    the mirror's small-signal conductances (siemens), as {device: {parameter: value}}. M3 is the diode."""
    g1 = small["xm1"]["gm"] + small["xm1"]["gmbs"]
    g2 = small["xm2"]["gm"] + small["xm2"]["gmbs"]
    d1 = small["xm1"]["gds"] if m1_gds is None else m1_gds
    d2 = small["xm2"]["gds"]
    diode = small["xm3"]["gm"] + small["xm3"]["gds"]
    mirror = small["xm4"]["gm"]
    d4 = small["xm4"]["gds"]

    # Unknowns, for 1 V of supply: the diode node's shortfall x = vdd - v(load), v(tail) and v(vout).
    # M1 carries the diode's current, M2 that of M4, and the two add to a fixed tail current.
    rows = np.array([
        [diode + d1, g1 + d1, 0.0],        # diode x = -g1 t + d1 (1 - x - t)
        [-diode, g2 + d2, -d2],            # -diode x = -g2 t + d2 (o - t)
        [mirror + diode, 0.0, -d4],        # mirror x + d4 (1 - o) = -diode x
    ])
    _, _, out = np.linalg.solve(rows, np.array([d1, 0.0, -d4]))
    return float(out)


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    split, supplies = split_supply(netlist)
    (folder / "core_split.spice").write_text(split + "\n")

    sources = "\n".join(f"v{node} {node} 0 DC {{vdd}} AC 0" for node in supplies)
    circuit = f""".include core_split.spice
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vcol col 0 {{vdd-0.6}}
vramp ramp 0 0.9
vband band 0 0
{sources}
xcore vdd 0 iref col ramp az band vaz vout g1 g2 {' '.join(supplies)} core_split
"""

    # AUTO-ZERO POINT
    point = bench.simulate(folder, env, "psr_trace_point", circuit + """vaz az 0 {vdd}
.control
op
print v(g1) v(g2) v(vout)
let g1_v = v(g1)
let g2_v = v(g2)
print g1_v g2_v
.endc""", ["g1_v", "g2_v"])

    # SHARES
    # The gates held at the auto-zero point, then each supply terminal driven alone.
    shares = []
    for node in supplies:
        shares += [f"alter v{node} ac=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                   f"let share_{node} = real(v(vout))", f"print share_{node}", f"alter v{node} ac=0"]
    probes = [f"let {name}_{parameter} = @m.xcore.{name}.msky130_fd_pr__{model}[{parameter}]"
              for name, model in PAIR.items() for parameter in PARAMETERS]
    prints = [f"print {name}_{parameter}" for name, model in PAIR.items() for parameter in PARAMETERS]
    held = f"""vaz az 0 0
vg1 g1 0 {point['g1_v']!r}
vg2 g2 0 {point['g2_v']!r}
.control
op
let load_v = v(xcore.load)
let tail_v = v(xcore.tail)
let out_v = v(vout)
print load_v tail_v out_v
{chr(10).join(probes)}
{chr(10).join(prints)}
{chr(10).join(shares)}
.endc"""
    expect = ["load_v", "tail_v", "out_v", *[f"share_{node}" for node in supplies],
              *[f"{name}_{parameter}" for name in PAIR for parameter in PARAMETERS]]
    found = bench.simulate(folder, env, "psr_trace", circuit + held, expect)

    small = {name: {parameter: found[f"{name}_{parameter}"] for parameter in PARAMETERS} for name in PAIR}
    for node in supplies:
        print(f"share_{node} = {found[f'share_{node}']:.6g}")
    print(f"supply_gain = {sum(found[f'share_{node}'] for node in supplies):.6g}")
    print(f"supply_gain_equations = {supply_gain(small):.6g}")
    print(f"supply_gain_equal_drains = {supply_gain(small, m1_gds=small['xm2']['gds']):.6g}")
    for name in PAIR:
        print(f"{name}_vds = {small[name]['vds']:.6g}")
        print(f"{name}_gds_us = {1e6 * small[name]['gds']:.6g}")
    print(f"load_v = {found['load_v']:.6g}")
    print(f"tail_v = {found['tail_v']:.6g}")
    print(f"out_v = {found['out_v']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        print(f"psr trace failed: {error}")
        sys.exit(1)
