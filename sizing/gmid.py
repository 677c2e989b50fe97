#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# DEVICES AND CORNERS
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": [0.5, 1, 2, 4, 8]},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": [0.5, 1, 2]},
    "pfet_01v8": {"polarity": "p", "lengths": [0.5, 1, 2, 4]},
}
CORNERS = {
    "tt": {"section": "tt", "vdd": 1.8, "temp": 27.0},
    "ss_cold": {"section": "ss", "vdd": 1.62, "temp": -20.0},
    "ff_hot": {"section": "ff", "vdd": 1.98, "temp": 85.0},
}

# SWEEP SETTINGS
WIDTH = 5.0  # um, one finger
DIFFUSION = 0.29  # um, source and drain extent beside the gate
VGS_START = -0.2  # below zero so the lvt device reaches its weak-inversion peak
VGS_STEP = 0.002
OP_CHECK_VGS = 0.8
ID_W_FLOOR = 1e-12  # A/um
MAX_WORKERS = 2
RUN_TIMEOUT = 300  # s

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "build" / "gmid"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

COLUMNS = ["gm_id (1/V)", "id_w (A/um)", "gm_gds (V/V)", "vgs (V)", "vdsat (V)", "ic"]
KEYS = ["gm_id", "id_w", "gm_gds", "vgs", "vdsat", "ic"]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Any of these in the ngspice log fails the run, because ngspice often
# reports a broken deck or a lost vector and still exits with 0.
LOG_ERRORS = re.compile(
    r"error|fatal|abort|warning from checkvalid|not available|no such|"
    r"can't|cannot|not found|unknown|singular|too small|failed|no convergence",
    re.IGNORECASE,
)


class GmidError(Exception):
    pass


# EQUATIONS
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gm_over_id(vgs, current):
    """gm/ID = d ln(ID) / dVGS"""
    return np.gradient(np.log(current), vgs, edge_order=2)


def slope_factor(gm_id_peak, ut):
    """n = 1 / (UT * max gm/ID), from the weak-inversion plateau"""
    return 1.0 / (ut * gm_id_peak)


def inversion_coefficient(gm_id, n, ut):
    """IC from the EKV form gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))"""
    rho = n * ut * np.asarray(gm_id, dtype=float)
    return ((2.0 / rho - 1.0) ** 2 - 1.0) / 4.0


def intrinsic_gain(gm, gds):
    return gm / gds


# DECK
def length_tag(length):
    return f"{length:g}".replace(".", "p")


def model_name(device):
    return "sky130_fd_pr__" + device


def instance_vector(index, device, quantity):
    return f"@m.xm{index}.m{model_name(device)}[{quantity}]"


def sweep_source(device):
    return "vgs" if DEVICES[device]["polarity"] == "n" else "vsg"


def build_deck(device, corner):
    spec = DEVICES[device]
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    source = sweep_source(device)
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)

    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib {MODEL_LIB} {settings['section']}",
        f".temp {settings['temp']:g}",
    ]

    # Both polarities keep VDS = VDD/2 and VSB = 0, the PMOS mirrored from VDD
    if spec["polarity"] == "n":
        lines += ["vs s 0 0", "vgs g s 0", f"vds d s {vdd / 2:g}"]
    else:
        lines += [f"vs s 0 {vdd:g}", "vsg s g 0", f"vsd s d {vdd / 2:g}"]

    for index, length in enumerate(spec["lengths"], start=1):
        lines.append(
            f"XM{index} d g s s {model_name(device)} w={WIDTH:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    saved = ["v(g)", "v(s)"]
    for index in range(1, len(spec["lengths"]) + 1):
        saved += [instance_vector(index, device, q) for q in ("id", "gm", "gds", "vdsat")]

    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save " + " ".join(saved),
        f"dc {source} {VGS_START:g} {vdd:g} {VGS_STEP:g}",
        "write sweep.raw",
        f"alter {source} dc={OP_CHECK_VGS:g}",
        "op",
        "write op.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT
def normalize_name(name):
    """ngspice writes i(@m..[id]) and v(@m..[vdsat]); keep the bare @ name"""
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: ngspice output is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise GmidError(f"{path}: ngspice output is empty")

    lines = text.splitlines()
    header = {}
    position = 0
    while position < len(lines) and lines[position].strip() != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise GmidError(f"{path}: header line '{key}' is missing, output is truncated or garbled")
    if header["Flags"] != "real":
        raise GmidError(f"{path}: expected real data, found flags '{header['Flags']}'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise GmidError(f"{path}: garbled variable or point count") from None
    if count < 1 or points < 1:
        raise GmidError(f"{path}: output holds no data ({count} variables, {points} points)")

    names = []
    position += 1
    for _ in range(count):
        if position >= len(lines):
            raise GmidError(f"{path}: variable list is truncated")
        fields = lines[position].split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise GmidError(f"{path}: garbled variable line '{lines[position].strip()}'")
        names.append(normalize_name(fields[1]))
        position += 1
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise GmidError(f"{path}: 'Values:' line is missing")

    tokens = " ".join(lines[position + 1:]).split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise GmidError(f"{path}: found {len(tokens)} numbers where {points} points need {expected}, output is truncated or garbled")

    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise GmidError(f"{path}: garbled value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise GmidError(f"{path}: point indices are out of sequence")
    if not np.all(np.isfinite(table[:, 1:])):
        raise GmidError(f"{path}: output holds NaN or infinite values")

    return header["Plotname"], {name: table[:, 1 + i] for i, name in enumerate(names)}


def check_log(returncode, log):
    if returncode != 0:
        raise GmidError(f"ngspice exited with code {returncode}")
    for line in log.splitlines():
        if LOG_ERRORS.search(line):
            raise GmidError(f"ngspice reported: {line.strip()}")


def vector(data, name, path):
    if name not in data:
        raise GmidError(f"{path}: vector {name} is missing")
    return data[name]


# EXTRACTION
def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.raw", "op.raw", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT,
        )
    except FileNotFoundError:
        raise GmidError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{folder}: ngspice ran longer than {RUN_TIMEOUT} s") from None

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    try:
        check_log(result.returncode, log)
    except GmidError as error:
        raise GmidError(f"{folder}: {error}") from None


def magnitude(values, name):
    if not (np.all(values > 0) or np.all(values < 0)):
        raise GmidError(f"{name} changes sign or reaches zero over the sweep")
    return np.abs(values)


def build_table(vgs, current, gm, gds, vdsat, width, ut):
    """Rows from the current floor up to VGS = VDD"""
    gm_id = gm_over_id(vgs, current)
    peak = int(np.argmax(gm_id))
    n = slope_factor(gm_id[peak], ut)

    # Rows below the floor are dropped, because their currents sit under any
    # bias in the blocks and only make the plateau flatter to look up.
    if current[-1] / width < ID_W_FLOOR:
        raise GmidError(f"ID/W stays below {ID_W_FLOOR:g} A/um over the sweep")
    rows = slice(int(np.argmax(current / width >= ID_W_FLOOR)), len(vgs))
    if gm_id[rows][-1] >= gm_id[rows][0] or len(vgs[rows]) < 20:
        raise GmidError("gm/ID does not fall from weak to strong inversion")

    # The device's own gm must match d ln(ID)/dVGS in weak and moderate
    # inversion. Strong inversion is left out because the model's gm is taken
    # inside the diffusion resistors (rsh times nrs, nrd) and reads up to 3 %
    # high there at L = 0.5 um.
    device_gm_id = gm / current
    weak = gm_id >= gm_id[peak] / 2
    mismatch = np.max(np.abs(device_gm_id[weak] / gm_id[weak] - 1))
    if mismatch > 0.01:
        raise GmidError(f"device gm/ID differs from d ln(ID)/dVGS by {mismatch:.1%}")
    if np.any(gds[rows] <= 0) or np.any(gm[rows] <= 0):
        raise GmidError("gm or gds is not positive over the table")

    # The resistances scale gm and gds alike, so the model's ratio is the terminal gain
    table = {
        "gm_id": gm_id[rows],
        "id_w": current[rows] / width,
        "gm_gds": intrinsic_gain(gm[rows], gds[rows]),
        "vgs": vgs[rows],
        "vdsat": vdsat[rows],
        "ic": inversion_coefficient(gm_id[rows], n, ut),
    }
    return table, n


def extract(device, corner, runs):
    settings = CORNERS[corner]
    spec = DEVICES[device]
    sign = 1.0 if spec["polarity"] == "n" else -1.0
    folder = runs / f"{device}_{corner}"
    run_ngspice(folder, build_deck(device, corner))

    sweep_path = folder / "sweep.raw"
    plot, sweep = read_raw(sweep_path)
    if not plot.startswith("DC"):
        raise GmidError(f"{sweep_path}: expected a DC sweep, found '{plot}'")
    vgs = sign * (vector(sweep, "v(g)", sweep_path) - vector(sweep, "v(s)", sweep_path))
    expected_points = round((settings["vdd"] - VGS_START) / VGS_STEP) + 1
    if abs(len(vgs) - expected_points) > 1 or np.any(np.diff(vgs) <= 0):
        raise GmidError(f"{sweep_path}: sweep holds {len(vgs)} points, expected {expected_points} rising")
    if abs(vgs[0] - VGS_START) > 1e-6 or abs(vgs[-1] - settings["vdd"]) > VGS_STEP:
        raise GmidError(f"{sweep_path}: sweep runs {vgs[0]:.3f} to {vgs[-1]:.3f} V, short of the range")

    op_path = folder / "op.raw"
    _, op = read_raw(op_path)
    op_vgs = sign * (vector(op, "v(g)", op_path)[0] - vector(op, "v(s)", op_path)[0])
    if abs(op_vgs - OP_CHECK_VGS) > 1e-9:
        raise GmidError(f"{op_path}: operating point sits at VGS = {op_vgs} V, not {OP_CHECK_VGS} V")
    row = int(np.argmin(np.abs(vgs - OP_CHECK_VGS)))

    ut = thermal_voltage(settings["temp"])
    tables = {}
    for index, length in enumerate(spec["lengths"], start=1):
        values = {}
        for quantity in ("id", "gm", "gds", "vdsat"):
            name = instance_vector(index, device, quantity)
            swept = vector(sweep, name, sweep_path)
            point = vector(op, name, op_path)[0]
            if not np.isclose(swept[row], point, rtol=1e-3, atol=1e-18):
                raise GmidError(f"{folder}: L = {length:g} um {quantity} is {swept[row]:.6g} in the sweep but {point:.6g} at .op")
            values[quantity] = swept

        try:
            tables[length] = build_table(
                vgs, magnitude(values["id"], "ID"), values["gm"], values["gds"],
                magnitude(values["vdsat"], "Vdsat"), WIDTH, ut,
            )
        except GmidError as error:
            raise GmidError(f"{device} L = {length:g} um {corner}: {error}") from None
    return tables


def table_path(out, device, length, corner):
    return Path(out) / f"{device}_l{length_tag(length)}_{corner}.csv"


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for i in range(len(table["gm_id"])):
            writer.writerow([f"{table[key][i]:.6e}" for key in KEYS])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: table is missing, run 'make gmid' first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(rows) < 3:
        raise GmidError(f"{path}: table holds fewer than two rows")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise GmidError(f"{path}: garbled row") from None
    if data.ndim != 2 or data.shape[1] != len(KEYS) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: garbled row")
    return {key: data[:, i] for i, key in enumerate(KEYS)}


def interpolate(table, gm_id):
    """Rows at a given gm/ID in order of VGS, with ID/W interpolated in log scale"""
    x = table["gm_id"]
    if not x.min() <= gm_id <= x.max():
        raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the table ({x.min():.2f} to {x.max():.2f} 1/V)")

    # The pfet model's gm/ID dips and rises again by up to 4 % near
    # |VGS| = 0.9 to 1.1 V, so one gm/ID can be met at more than one VGS.
    # Every crossing is returned.
    rows = []
    for i in np.flatnonzero((x[:-1] - gm_id) * (x[1:] - gm_id) <= 0):
        fraction = 0.0 if x[i] == x[i + 1] else (x[i] - gm_id) / (x[i] - x[i + 1])
        row = {"gm_id": gm_id}
        for key in KEYS[1:]:
            low, high = table[key][i], table[key][i + 1]
            if key == "id_w":
                row[key] = float(low * (high / low) ** fraction)
            else:
                row[key] = float(low + fraction * (high - low))
        if not rows or row["vgs"] - rows[-1]["vgs"] > 1e-9:
            rows.append(row)
    return rows


# PLOT
def plot_summary(out, results, corner="tt", length=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for device in DEVICES:
        if length not in DEVICES[device]["lengths"]:
            continue
        table = results[(device, corner)][length][0]
        left.semilogy(table["gm_id"], table["id_w"], label=device)
        right.semilogy(table["gm_id"], table["gm_gds"], label=device)
    left.set_ylabel("ID/W (A/um)")
    right.set_ylabel("gm/gds (V/V)")
    for axis in (left, right):
        axis.set_xlabel("gm/ID (1/V)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"{corner}, L = {length:g} um, W = {WIDTH:g} um, VDS = VDD/2", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(out) / "gmid.png")
    plt.close(figure)


# COMMANDS
def run_extraction(out, workers):
    start = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if not MODEL_LIB.is_file():
        raise GmidError(f"{MODEL_LIB}: model library is missing")
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")

    # Old tables go first, so that a failed run cannot leave a stale set behind
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    for device, corner in jobs:
        for old in out.glob(f"{device}_l*_{corner}.csv"):
            old.unlink()
    (out / "gmid.png").unlink(missing_ok=True)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_WORKERS))) as pool:
        futures = {pool.submit(extract, device, corner, out / "runs"): (device, corner) for device, corner in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except Exception:
            for future in futures:
                future.cancel()
            raise

    for (device, corner), tables in sorted(results.items()):
        for length, (table, n) in tables.items():
            write_table(table_path(out, device, length, corner), table)
            print(
                f"{device:14s} {corner:8s} L = {length:<4g} um  "
                f"gm/ID {table['gm_id'].min():5.2f} to {table['gm_id'].max():5.2f} 1/V  "
                f"n = {n:.3f}"
            )
    plot_summary(out, results)
    print(f"{len(jobs)} ngspice runs, {sum(len(t) for t in results.values())} tables in {out}, {time.monotonic() - start:.1f} s")


def run_lookup(device, length, corner, gm_id, out):
    device = device.removeprefix("sky130_fd_pr__")
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}, expected one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    if length not in DEVICES[device]["lengths"]:
        lengths = ", ".join(f"{value:g}" for value in DEVICES[device]["lengths"])
        raise GmidError(f"no table for {device} at L = {length:g} um, lengths are {lengths} um")
    rows = interpolate(read_table(table_path(out, device, length, corner)), gm_id)

    # The crossing on the strong-inversion side is printed, because the
    # branch beyond it is the one the table keeps to VDD
    row = rows[-1]
    print(f"{device} L = {length:g} um {corner}")
    print(f"gm/ID   {row['gm_id']:.3f} 1/V")
    print(f"ID/W    {row['id_w']:.4e} A/um")
    print(f"gm/gds  {row['gm_gds']:.1f} V/V")
    print(f"VGS     {row['vgs']:.4f} V")
    print(f"Vdsat   {row['vdsat']:.4f} V")
    print(f"IC      {row['ic']:.3g}")
    if len(rows) > 1:
        others = ", ".join(f"{other['vgs']:.4f} V" for other in rows[:-1])
        print(f"note: gm/ID = {gm_id:g} 1/V is also met at VGS = {others}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["lookup"]:
            parser = argparse.ArgumentParser(prog="gmid.py lookup", description="Interpolate one row of a gm/ID table.")
            parser.add_argument("device", help="e.g. nfet_01v8")
            parser.add_argument("--l", type=float, required=True, help="channel length (um)")
            parser.add_argument("--corner", default="tt", choices=list(CORNERS))
            parser.add_argument("--gmid", type=float, required=True, help="gm/ID (1/V)")
            parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the tables")
            args = parser.parse_args(argv[1:])
            run_lookup(args.device, args.l, args.corner, args.gmid, args.out)
        else:
            parser = argparse.ArgumentParser(prog="gmid.py", description="Extract gm/ID tables with ngspice.")
            parser.add_argument("--out", default=str(DEFAULT_OUT), help="output folder")
            parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"parallel ngspice runs, at most {MAX_WORKERS}")
            args = parser.parse_args(argv)
            run_extraction(args.out, args.workers)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
