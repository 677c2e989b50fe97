#!/usr/bin/env python3
"""Fits the channel model from block runs at one corner and compares it with a transistor conversion."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "timing"))

import channel  # noqa: E402
import figures  # noqa: E402
import make_channel  # noqa: E402
import timing  # noqa: E402

SIGNAL_MV = 20.0

# CLOCK OF THE BLOCK RUNS
PERIOD = f"{timing.PERIOD_NS:g}n"
CLOCK = (f"PULSE(0 {{{{vdd}}}} {{start}}n {timing.CLOCK_EDGE_NS:g}n {timing.CLOCK_EDGE_NS:g}n "
         f"{timing.PERIOD_NS / 2 - timing.CLOCK_EDGE_NS:g}n {PERIOD})")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def simulate(folder, env, name, body, expect, optional=()):
    """Runs one deck through ngspice in the run folder and returns the figures it was asked for.

    Each must have one value; those in optional may also be missing. Other names may repeat, as a
    measure inside a loop does.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(f"siecol model bench, {name}\n.include {env['SIGNOFF_HEADER']}\n"
                    f".include {env['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, log in {log}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    try:
        found = figures.parse(text, log)
        absent = [key for key in expect if key not in found]
        if absent:
            raise BenchError(f"{name}: no figure {' '.join(absent)} in {log}")
        return {key: figures.single(found, key, log) for key in [*expect, *optional] if key in found}
    except figures.FigureError as error:
        raise BenchError(str(error)) from error


# PREAMPLIFIER AS THE CHANNEL LOADS IT
# The core with the reference and the latch on vout, the latch's clock and enable held low.
LOADED_CORE = """xcore vdd 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
vclk clk 0 0
ven en 0 0
cdec dec 0 5f
"""


# PREAMPLIFIER, COLUMN AND LEAKAGE
# az opens at 100 ns. Small ramp steps at 400 and 700 ns give gain and pole near the threshold, a 20 mV
# step down at 1000 ns drives vout high and shows the column's jump and decay, and the hold from 1.7 to
# 3.0 us gives the drift.
PREAMP = """
.include {root}/benches/pixel.inc
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {{vdd-0.1}}
xpixel vdd fd col pixel
vaz az_src 0 PWL(0 {{vdd}} 100n {{vdd}} 100.2n 0)
raz az_src az 1k
vramp ramp_src 0 PWL(0 0.9 400n 0.9 401n 0.9004 700n 0.9004 701n 0.8996 1000n 0.8996 1001n 0.8796)
rramp ramp_src ramp 500
""" + LOADED_CORE + """.tran 0.1n 3000n 0 1n
.control
save v(vout) v(vaz) v(ref) v(col) v(xcore.g1) v(xcore.g2)
run
let difference = v(xcore.g2) - v(xcore.g1)
meas tran vaz_v find v(vaz) at=90n
meas tran vout_az find v(vout) at=90n
meas tran diff_az find difference at=90n
meas tran vout_released find v(vout) at=390n
meas tran ref_released find v(ref) at=390n
meas tran diff_released find difference at=390n
meas tran out_a find v(vout) at=690n
meas tran out_b find v(vout) at=990n
meas tran diff_a find difference at=690n
meas tran diff_b find difference at=990n
meas tran out_start find v(vout) at=700n
let settled = out_start + 0.632*(out_b - out_start)
meas tran crossing when v(vout)=$&settled cross=1 from=700n
meas tran col_before find v(col) at=999n
meas tran col_early find v(col) at=1010n
meas tran col_late find v(col) at=1060n
meas tran diff_low find difference at=1700n
meas tran diff_hold find difference at=3000n
meas tran out_high find v(vout) at=1700n
print vaz_v vout_az diff_az vout_released ref_released diff_released out_a out_b diff_a diff_b crossing
print col_before col_early col_late diff_low diff_hold out_high
.endc
"""

# SUPPLY
# az opens at 100 ns with the clock stopped, and the supply steps 10 mV up at 400 ns. The pixel has a
# supply of its own. vout and ref are read before the step and 1 us after it.
SUPPLY_STEP_V = 0.010
SUPPLY = """
.include {root}/benches/pixel.inc
vdd vdd 0 PWL(0 {{vdd}} 400n {{vdd}} 401n {{vdd+{step}}})
iref vdd iref 1u
rref vdd iref 100meg
vpix vpix 0 {{vdd}}
vfd fd 0 {{vdd-0.1}}
xpixel vpix fd col pixel
vaz az_src 0 PWL(0 {{vdd}} 100n {{vdd}} 100.2n 0)
raz az_src az 1k
vramp ramp 0 0.9
""" + LOADED_CORE + """.tran 0.1n 1400n 0 1n
.control
save v(vout) v(ref)
run
meas tran out_quiet find v(vout) at=390n
meas tran out_stepped find v(vout) at=1390n
meas tran ref_quiet find v(ref) at=390n
meas tran ref_stepped find v(ref) at=1390n
print out_quiet out_stepped ref_quiet ref_stepped
.endc
"""


def fit_supply(f):
    """vout and ref against VDD, each from the settled change over the step."""
    return {
        "out_supply": (f["out_stepped"] - f["out_quiet"]) / SUPPLY_STEP_V,
        "reference_supply": (f["ref_stepped"] - f["ref_quiet"]) / SUPPLY_STEP_V,
    }


# INPUT DIVIDER
# vout is held by the testbench, so that no Miller charge reaches g2 and both steps see the same
# capacitances. The ramp steps 10 mV down at 300 ns and the floating diffusion 20 mV down at 1000 ns.
DIVIDER = """
.include {root}/benches/pixel.inc
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd_src 0 PWL(0 {{vdd-0.1}} 1000n {{vdd-0.1}} 1010n {{vdd-0.12}})
rfd fd_src fd 10k
xpixel vdd fd col pixel
vaz az_src 0 PWL(0 {{vdd}} 100n {{vdd}} 100.2n 0)
raz az_src az 1k
vramp ramp_src 0 PWL(0 0.9 300n 0.9 301n 0.89)
rramp ramp_src ramp 500
xcore vdd 0 iref col ramp az 0 vaz vout core
vout vout 0 0.79
.tran 0.1n 1700n 0 1n
.control
save v(col) v(xcore.g2)
run
meas tran g2_ramp_before find v(xcore.g2) at=290n
meas tran g2_ramp_after find v(xcore.g2) at=990n
meas tran col_ramp_before find v(col) at=290n
meas tran col_ramp_after find v(col) at=990n
meas tran g2_pixel_after find v(xcore.g2) at=1690n
meas tran col_pixel_after find v(col) at=1690n
print g2_ramp_before g2_ramp_after col_ramp_before col_ramp_after g2_pixel_after col_pixel_after
.endc
"""


def fit_divider(f):
    """Attenuations from the ramp and pixel steps, each less the part that the other plate's drift gives."""
    ramp_step = -0.010
    col_drift = f["col_ramp_after"] - f["col_ramp_before"]
    a_pix = (f["g2_pixel_after"] - f["g2_ramp_after"]) / (f["col_pixel_after"] - f["col_ramp_after"])
    a_ramp = (f["g2_ramp_after"] - f["g2_ramp_before"] - a_pix * col_drift) / ramp_step
    return {"a_ramp": a_ramp, "a_pix": a_pix}


# APPROACH FROM THE HIGH CLAMP
# As in a conversion: az opens at 100 ns, the ramp steps 16 mV down 1280 ns later and then climbs
# 0.25 mV a clock, so that vout comes down from its clamp at the conversion's own rate.
APPROACH = """
.include {root}/benches/pixel.inc
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {{vdd-0.1}}
xpixel vdd fd col pixel
vaz az_src 0 PWL(0 {{vdd}} 100n {{vdd}} 100.2n 0)
raz az_src az 1k
vramp ramp_src 0 PWL({ramp})
rramp ramp_src ramp 500
""" + LOADED_CORE + """.tran 0.1n {stop}n 0 1n
.control
save v(vout) v(xcore.g1) v(xcore.g2)
run
linearize v(vout) v(xcore.g1) v(xcore.g2)
wrdata approach.txt v(vout) v(xcore.g1) v(xcore.g2)
.endc
"""
APPROACH_RELEASE_NS = 100.0
APPROACH_STEPS = 100


def approach_ramp(threshold_mv):
    """Ramp of the approach run, and the time of its step (mid-edge) as the model counts it.

    The step lands 16 mV below the expected threshold, so that a preamplifier with a large offset
    still crosses it within the run.
    """
    first = APPROACH_RELEASE_NS + timing.PERIOD_NS * (timing.STEP - timing.AUTOZERO)
    points, level = ["0 0.9"], 0.9
    for index in range(APPROACH_STEPS + 1):
        if index == 0:
            new = level + (threshold_mv - timing.STEP_DOWN_MV) / 1000
        else:
            new = level + timing.STEP_MV / 1000
        time = first + timing.PERIOD_NS * index
        points += [f"{time:.1f}n {level:.7f}", f"{time + timing.RAMP_EDGE_NS:.1f}n {new:.7f}"]
        level = new
    return " ".join(points), first


def recovery_mv(folder, params, first_ns):
    """vout less a single pole driven by the measured g2 - g1, averaged at the decision instants near the threshold."""
    rows = []
    for line in (folder / "approach.txt").read_text().split("\n"):
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    if len(rows) < 1000 or any(len(row) != 6 for row in rows):
        raise BenchError("approach.txt is short or has the wrong columns")
    released = params["vaz_v"] + params["released_mv"] / 1000
    factor = math.exp(-1e9 * (rows[1][0] - rows[0][0]) / params["tau_ns"])
    vout_model, offsets = rows[0][1], []
    decisions = {round(first_ns + timing.PERIOD_NS * index + timing.PERIOD_NS / 2, 1)
                 for index in range(APPROACH_STEPS)}
    for time, vout, _, g1, _, g2 in rows[1:]:
        difference = g2 - g1 - params["released_gates_mv"] / 1000
        target = min(max(released - params["gain"] * difference, 0.0), params["vdd"])
        vout_model = target + (vout_model - target) * factor
        if round(1e9 * time, 1) in decisions and abs(vout_model - params["vaz_v"]) < 0.015:
            offsets.append(vout - vout_model)
    if len(offsets) < 3:
        raise BenchError(f"the approach run crossed the threshold at only {len(offsets)} decision instants")
    return 1000 * sum(offsets) / len(offsets)


# LATCH ALONE
# inp sits at vaz, and inn steps 20 mV at 200 ns with the clock stopped (the gate's lag), then falls
# from 3 mV above vaz to 3 mV below over 2 us with the clock running from 400 ns.
LATCH_START_NS = 400
LATCH_SWEEP_NS = 2000
LATCH_SWEEP_MV = 3.0
LATCH = """
vdd vdd 0 {{vdd}}
vinp inp 0 {vaz}
vinn inn 0 PWL(0 {inn_low} 200n {inn_low} 200.1n {inn_start} {start}n {inn_start} {end}n {inn_end})
vclk clk 0 {clock}
ven en 0 {{vdd}}
xlatch vdd 0 inp inn clk en dec latch
cdec dec 0 5f
.tran 0.1n {end}n 0 1n
.control
save v(inn) v(dec) v(xlatch.gate_n)
run
meas tran gate_low find v(xlatch.gate_n) at=199n
meas tran gate_high find v(xlatch.gate_n) at=399n
let settled = gate_low + 0.632*(gate_high - gate_low)
meas tran gate_crossing when v(xlatch.gate_n)=$&settled cross=1 from=200n
meas tran dec_start find v(dec) at=500n
meas tran flip when v(dec)={half} rise=1 from=500n
print gate_low gate_high gate_crossing dec_start flip
.endc
"""

# KICKBACK
# The ramp holds the input near the threshold and en rises at 1290 ns. ref - vout is read just before 25
# rising clock edges from the 40th with the latch gated, and 25 from the 75th with it running.
KICKBACK_GATED = 40
KICKBACK_RUNNING = 75
KICKBACK = """
.include {root}/benches/pixel.inc
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {{vdd-0.1}}
xpixel vdd fd col pixel
vclk clk_src 0 {clock}
rclk clk_src clk 1k
vaz az_src 0 PWL(0 {{vdd}} 290n {{vdd}} 290.2n 0)
raz az_src az 1k
ven en_src 0 PWL(0 0 1290n 0 1290.2n {{vdd}})
ren en_src en 1k
vramp ramp_src 0 PWL(0 0.9 300n 0.9 301n {ramp})
rramp ramp_src ramp 500
xcore vdd 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
cdec dec 0 5f
.tran 0.1n 2000n 0 2n
.control
save v(ref) v(vout)
run
let pins = v(ref) - v(vout)
let gated = 0
let running = 0
let edge = {gated}n
repeat 25
  meas tran sample find pins at=$&edge
  let gated = gated + sample/25
  let edge = edge + {period}
end
let edge = {running}n
repeat 25
  meas tran sample find pins at=$&edge
  let running = running + sample/25
  let edge = edge + {period}
end
print gated running
.endc
"""

# SINK AND PIXEL
SINK = """
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vramp ramp 0 0.9
vaz az 0 {{vdd}}
xcore vdd 0 iref col ramp az 0 vaz vout core
vcol col 0 1.0
.dc vcol 0.5 {{vdd-0.4}} 0.005
.control
save v(col) i(vcol)
run
let sunk = -i(vcol)
let slope = deriv(sunk)
meas dc sink_current find sunk at=1.0
meas dc conductance find slope at=1.0
print sink_current conductance
.endc
"""

PIXEL = """
.include {root}/benches/pixel.inc
vdd vdd 0 {{vdd}}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {{vdd-0.1}}
xpixel vdd fd col pixel
vramp ramp 0 0.9
vaz az 0 {{vdd}}
xcore vdd 0 iref col ramp az 0 vaz vout core
itest 0 col DC 0 AC 1
.ac dec 2 1k 10k
.control
save v(col)
run
meas ac column_impedance find vm(col) at=1k
print column_impedance
.endc
"""


def fit_preamp(f):
    """Gain, pole, auto-zero levels, column coupling and drift from the preamplifier run."""
    gain = (f["out_a"] - f["out_b"]) / (f["diff_b"] - f["diff_a"])
    step_v = -0.020
    jump = f["col_early"] - f["col_before"]
    late = f["col_late"] - f["col_before"]
    if not (jump / step_v > 0 and late / jump > 0 and late / jump < 1):
        raise BenchError(f"column response to the ramp step is not a decay: {jump * 1e3:.4f} then {late * 1e3:.4f} mV")
    col_tau_ns = 50.0 / math.log(jump / late)
    col_coupling = jump * math.exp(10.0 / col_tau_ns) / step_v
    leak = (f["diff_hold"] - f["diff_low"]) / 1.3  # V per us
    return {
        "gain": gain,
        "tau_ns": 1e9 * f["crossing"] - 701.0,
        "vaz_v": f["vaz_v"],
        "az_offset_mv": 1000 * (f["vout_az"] - f["vaz_v"]),
        "injection_mv": 1000 * (f["diff_released"] - f["diff_az"]),
        "released_mv": 1000 * (f["vout_released"] - f["vaz_v"]),
        "reference_mv": 1000 * (f["ref_released"] - f["vaz_v"]),
        "released_gates_mv": 1000 * f["diff_released"],
        "out_high_v": f["out_high"],
        "leak_uv_per_us": 1e6 * leak,
        "col_coupling": col_coupling,
        "col_tau_ns": col_tau_ns,
    }


def fit_blocks(folder, env):
    """Simulates the blocks at the corner and writes params.json; returns the fitted figures and the model."""
    vdd = float(env["SIGNOFF_VDD"])

    # PREAMPLIFIER AND DIVIDER
    preamp = simulate(folder, env, "preamp", PREAMP.format(root=ROOT), [
        "vaz_v", "vout_az", "diff_az", "vout_released", "ref_released", "diff_released", "out_a", "out_b", "diff_a",
        "diff_b", "crossing", "col_before", "col_early", "col_late", "diff_low", "diff_hold", "out_high"])
    params = fit_preamp(preamp)
    divider = simulate(folder, env, "divider", DIVIDER.format(root=ROOT), [
        "g2_ramp_before", "g2_ramp_after", "col_ramp_before", "col_ramp_after", "g2_pixel_after", "col_pixel_after"])
    params.update(fit_divider(divider))
    supply = simulate(folder, env, "supply", SUPPLY.format(root=ROOT, step=SUPPLY_STEP_V),
                      ["out_quiet", "out_stepped", "ref_quiet", "ref_stepped"])
    params.update(fit_supply(supply))

    # APPROACH
    params["vdd"] = vdd
    ramp, first_ns = approach_ramp(params["released_mv"] / params["gain"] / params["a_ramp"])
    stop_ns = first_ns + timing.PERIOD_NS * (APPROACH_STEPS + 1)
    simulate(folder, env, "approach", APPROACH.format(root=ROOT, ramp=ramp, stop=f"{stop_ns:.0f}"), [])
    params["recovery_mv"] = recovery_mv(folder, params, first_ns)

    # LATCH
    vaz = params["vaz_v"]
    sweep_v = LATCH_SWEEP_MV / 1000
    latch = simulate(folder, env, "latch", LATCH.format(
        vaz=f"{vaz:.6f}", inn_low=f"{vaz + 0.020 + sweep_v:.6f}", inn_start=f"{vaz + sweep_v:.6f}",
        inn_end=f"{vaz - sweep_v:.6f}", start=LATCH_START_NS, end=LATCH_START_NS + LATCH_SWEEP_NS,
        half=f"{vdd / 2:.4f}", clock=CLOCK.format(start=LATCH_START_NS)),
        ["gate_low", "gate_high", "gate_crossing", "dec_start", "flip"])
    if latch["dec_start"] > vdd / 2:
        raise BenchError("the latch decided high with inn 3 mV above inp")
    params["latch_tau_ns"] = 1e9 * latch["gate_crossing"] - 200.1
    # inp - inn at the clock edge that flipped (the sweep of LATCH), less the lag of gate_n behind inn
    after_start_ns = timing.PERIOD_NS * math.floor((1e9 * latch["flip"] - LATCH_START_NS) / timing.PERIOD_NS)
    slope_mv_per_ns = -2 * LATCH_SWEEP_MV / LATCH_SWEEP_NS
    inn_mv = LATCH_SWEEP_MV + slope_mv_per_ns * after_start_ns
    params["latch_offset_mv"] = -inn_mv + slope_mv_per_ns * params["latch_tau_ns"]

    # KICKBACK NEAR THE THRESHOLD
    near_mv = channel.static_trip_mv(channel.from_dict(dict(params, kickback_mv=0.0), "the fit before the kickback run"))
    kickback = simulate(folder, env, "kickback", KICKBACK.format(
        root=ROOT, ramp=f"{0.9 + near_mv / 1000:.7f}", clock=CLOCK.format(start=0), period=PERIOD,
        gated=f"{KICKBACK_GATED * timing.PERIOD_NS - timing.CLOCK_EDGE_NS:g}",
        running=f"{KICKBACK_RUNNING * timing.PERIOD_NS - timing.CLOCK_EDGE_NS:g}"), ["gated", "running"])
    params["kickback_mv"] = 1000 * (kickback["running"] - kickback["gated"])
    params["kickback_gated_mv"] = 1000 * kickback["gated"]

    # SINK AND PIXEL
    sink = simulate(folder, env, "sink", SINK.format(), ["sink_current", "conductance"])
    params["rout_mohm"] = 1e-6 / sink["conductance"]
    params["sink_ua"] = 1e6 * sink["sink_current"]
    pixel = simulate(folder, env, "pixel", PIXEL.format(root=ROOT), ["column_impedance"])
    params["column_kohm"] = pixel["column_impedance"] / 1000
    params["pixel_rout_kohm"] = 1 / (1 / params["column_kohm"] - 1e3 / (1e6 * params["rout_mohm"]))
    params["column_cap_pf"] = params["col_tau_ns"] / params["pixel_rout_kohm"]
    params["gate_cap_pf"] = channel.gate_cap_pf(params["a_pix"])

    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params, channel.load(folder / "params.json")


def fitted_figures(params, model):
    """The block figures that both benches print."""
    return {
        "gain": params["gain"],
        "tau_ns": params["tau_ns"],
        "attenuation": params["a_ramp"],
        "pixel_attenuation": params["a_pix"],
        "gate_cap_pf": params["gate_cap_pf"],
        "az_offset_mv": params["az_offset_mv"],
        "injection_mv": params["injection_mv"],
        "released_mv": params["released_mv"],
        "recovery_mv": params["recovery_mv"],
        "leak_uv_per_us": params["leak_uv_per_us"],
        "col_coupling": params["col_coupling"],
        "col_tau_ns": params["col_tau_ns"],
        "pixel_rout_kohm": params["pixel_rout_kohm"],
        "rout_mohm": params["rout_mohm"],
        "sink_ua": params["sink_ua"],
        "latch_offset_mv": params["latch_offset_mv"],
        "lag_ns": params["latch_tau_ns"],
        "kickback_mv": params["kickback_mv"],
        "reference_mv": params["reference_mv"],
        "out_supply": params["out_supply"],
        "reference_supply": params["reference_supply"],
        "supply_uv_per_mv": 1000 * channel.supply_shift_mv(model, 1.0),
        "supply_db": channel.supply_rejection_db(model),
        "static_trip_mv": channel.static_trip_mv(model),
    }


def conversion_includes(folder, wrapper="column.inc"):
    """The channel without its includes, the pixel and the column logic's wrapper, as the run folder holds them."""
    cells = folder / "channel_top.spice"
    cells.write_text("".join(line for line in (ROOT / "cells" / "channel.spice").read_text().splitlines(True)
                             if not line.lower().startswith(".include")))
    # d_cosim takes the path of the logic as it stands, so $ROOT is written out here.
    (folder / wrapper).write_text((ROOT / "benches" / wrapper).read_text().replace("$ROOT", str(ROOT)))
    return [cells.name, str(ROOT / "benches" / "pixel.inc"), wrapper]


def analog(folder, env, model):
    """One analog CDS conversion on transistors and in the model, at the same column swing."""
    deck = make_channel.deck(timing.STEP_MV, [("model", SIGNAL_MV)], conversion_includes(folder), title="one conversion")
    conversion = simulate(folder, env, "conversion", deck.split("\n", 1)[1],
                          ["col_reset1", "col_signal1", "ramp_az1", "errors"], ["trip_error_mv"])
    swing_mv = 1000 * (conversion["col_reset1"] - conversion["col_signal1"])
    model_trip, _ = channel.convert(model, swing_mv, timing.STEP_MV)
    shown = {
        "ratio_trip_mv": channel.ratio_error_mv(swing_mv, model.a_pix, model.a_ramp),
        "column_lift_mv": channel.column_lift_mv(timing.STEP_MV / timing.PERIOD_NS, model.col_coupling,
                                                 model.col_tau_ns),
        "swing_mv": swing_mv,
    }

    # The agreement is printed only when both conversions locked one decision, so that its row fails
    # as not measured otherwise, while the fitted figures still show what moved.
    locked = conversion["errors"] == 0 and "trip_error_mv" in conversion
    if locked and model_trip is not None:
        shown["model_trip_mv"] = model_trip
        shown["transistor_trip_mv"] = conversion["trip_error_mv"]
        shown["trip_agreement_mv"] = abs(model_trip - conversion["trip_error_mv"])
    else:
        print(f"model bench: no agreement, the transistor conversion {'locked' if locked else 'did not lock'} "
              f"one decision and the model {'did not lock' if model_trip is None else 'locked'} one",
              file=sys.stderr)
    return shown


def digital(folder, env, params, model):
    """One digital CDS conversion on transistors and in the model, at the same column swing."""
    deck = make_channel.dcds_deck(timing.STEP_MV, SIGNAL_MV, conversion_includes(folder, "column_bench.inc"),
                                  title="one conversion")
    conversion = simulate(folder, env, "conversion", deck.split("\n", 1)[1], ["col_reset", "col_signal", "errors"],
                          ["code", "code_error_mv"])
    swing_mv = 1000 * (conversion["col_reset"] - conversion["col_signal"])
    result = channel.convert_digital(model, swing_mv, timing.STEP_MV)
    shown = {
        "swing_mv": swing_mv,
        "cancelled_offset_mv": channel.decision_offset_mv(model, timing.STEP_MV / timing.PERIOD_NS),
        # part of the column swing, so it stays in the code but not in the code error
        "sink_error_mv": channel.sink_column_error_mv(swing_mv, params["pixel_rout_kohm"], params["rout_mohm"]),
        "model_code": result.code,
    }
    if "code" in conversion:
        shown["transistor_code"] = conversion["code"]

    # As in analog CDS, the agreement is left out unless both conversions gave a code with no flag.
    converted = conversion["errors"] == 0 and "code_error_mv" in conversion
    if converted and result.code_error_mv is not None:
        code_error, terms = channel.dcds_terms(model, swing_mv, timing.STEP_MV)
        shown.update(terms)
        shown["model_code_error_mv"] = code_error
        shown["transistor_code_error_mv"] = conversion["code_error_mv"]
        shown["dcds_agreement_mv"] = abs(code_error - conversion["code_error_mv"])
    else:
        print(f"model bench: no agreement, the transistor conversion {'gave' if converted else 'did not give'} "
              f"a code and the model's reset_miss {result.reset_miss}, over_range {result.over_range}",
              file=sys.stderr)
    return shown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--digital", action="store_true", help="compare a digital CDS conversion")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    params, model = fit_blocks(folder, env)
    shown = fitted_figures(params, model)
    shown.update(digital(folder, env, params, model) if args.digital else analog(folder, env, model))
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model bench: Error, {error}", file=sys.stderr)
        sys.exit(1)
