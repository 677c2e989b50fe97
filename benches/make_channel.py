#!/usr/bin/env python3
"""Types out benches/channel.sp: the whole channel through three conversions, with seq in the loop."""

import argparse
from pathlib import Path

# CLOCK
PERIOD_NS = 20.0
EDGE_NS = 0.1
FALL_NS = 10.0 + EDGE_NS / 2  # mid-swing of the falling edge of cycle 0

# SEQUENCE
AUTOZERO = 64
STEP = 128  # falling edge of the ramp step, counted from the edge that samples start
STEP_DOWN_MV = 16.0
WINDOW_AFTER_IDEAL_MV = 12.0  # the ramp runs this far past the ideal trip before the next pixel
WINDOW_SHARE = 0.15  # and a share of the signal, for the source follower's gain
GAP = 8  # clocks between the end of one window and the next start

# STIMULUS
RESET_END_US = 8.0
FIRST_START = 420  # falling edge that samples the first start
RAMP_START_V = 0.9
RAMP_EDGE_NS = 1.0
PIXEL_EDGE_NS = 10.0
TRANSFER_DELAY = 5  # clocks after az falls before charge transfer
SOURCE_FOLLOWER_GAIN = 0.7  # only sets the size of the floating-diffusion step
RESET_BELOW_SUPPLY = 0.1

CONVERSIONS = [("minus2", -2.0), ("dark", 0.0), ("full", 200.0)]


def falling(edge):
    """Time in ns of falling edge N(edge)."""
    return FALL_NS + PERIOD_NS * edge


def schedule(step_mv, conversions=CONVERSIONS):
    """Start edge, ideal trip edge and window end of each conversion, all as absolute falling-edge numbers."""
    plan, start = [], FIRST_START
    for name, signal_mv in conversions:
        ideal = start + STEP + round((signal_mv + STEP_DOWN_MV) / step_mv)
        end = ideal + round((WINDOW_AFTER_IDEAL_MV + WINDOW_SHARE * abs(signal_mv)) / step_mv)
        plan.append({"name": name, "signal_mv": signal_mv, "start": start, "ideal": ideal, "end": end})
        start = end + GAP
    return plan


def pwl(points):
    return "\n".join(f"+ {time:.4f}n {value}" for time, value in points)


def ramp_points(plan, step_mv):
    points = [(0.0, RAMP_START_V)]
    for conversion in plan:
        level = RAMP_START_V
        for edge in range(conversion["start"] + STEP, conversion["end"]):
            new = level - STEP_DOWN_MV / 1000 if edge == conversion["start"] + STEP else level + step_mv / 1000
            points += [(falling(edge), f"{level:.7f}"), (falling(edge) + RAMP_EDGE_NS, f"{new:.7f}")]
            level = new
        points += [(falling(conversion["end"]), f"{level:.7f}"), (falling(conversion["end"]) + RAMP_EDGE_NS, RAMP_START_V)]
    return points


def pixel_points(plan):
    reset = f"{{vdd-{RESET_BELOW_SUPPLY}}}"
    points = [(0.0, 0), (1000.0, reset)]
    for conversion in plan:
        drop = conversion["signal_mv"] / 1000 / SOURCE_FOLLOWER_GAIN
        level = f"{{vdd-{RESET_BELOW_SUPPLY}-({drop:.6f})}}"
        transfer = falling(conversion["start"] + AUTOZERO + TRANSFER_DELAY)
        back = falling(conversion["end"])
        points += [(transfer, reset), (transfer + PIXEL_EDGE_NS, level), (back, level), (back + PIXEL_EDGE_NS, reset)]
    return points


def start_points(plan):
    points = [(0.0, 0)]
    for conversion in plan:
        middle = falling(conversion["start"])
        points += [(middle - 5, 0), (middle - 4.8, "{vdd}"), (middle + 5, "{vdd}"), (middle + 5.2, 0)]
    return points


def measures(plan, step_mv):
    lines = []
    for index, conversion in enumerate(plan, 1):
        name = conversion["name"]
        before_release = falling(conversion["start"] + AUTOZERO) - 2
        after_release = falling(conversion["start"] + AUTOZERO) + 5
        settled = falling(conversion["start"] + STEP) - 2
        window_start = falling(conversion["start"]) + 2  # after the previous trip has cleared
        window_end = falling(conversion["end"])
        lines += [
            f"* {name}: {conversion['signal_mv']:g} mV, ideal trip at the decision of R{conversion['ideal']}",
            f"meas tran col_reset{index} find v(col) at={before_release:.4f}n",
            f"meas tran ramp_az{index} find v(ramp) at={before_release:.4f}n",
            f"meas tran col_signal{index} find v(col) at={settled:.4f}n",
            f"meas tran offset_gates{index} find gates at={after_release:.4f}n",
            f"let window = (time ge {window_start:.4f}n) * (time le {window_end:.4f}n)",
            "let locked = window * high",
            "let samples = length(locked)",
            "let rises = locked[1,samples-1] * (1 - locked[0,samples-2])",
            f"let decisions{index} = floor(mean(rises) * (samples - 1) + 0.5)",
            "let first = vecmin(time * locked + (1 - locked))",
            f"if decisions{index} = 1",
            # Trip rises at N(k+1), half a clock after the rising edge R(k) that decided.
            f"  let edge = first - {PERIOD_NS / 2}n",
            "  meas tran ramp_edge find v(ramp) at=$&edge",
            "  meas tran gates_edge find gates at=$&edge",
            f"  let trip_error_mv = 1000 * ((ramp_edge - ramp_az{index}) - (col_reset{index} - col_signal{index}))",
            f"  let g2g1_drift_mv = 1000 * (gates_edge - offset_gates{index})",
            "  print trip_error_mv g2g1_drift_mv",
            f"  if abs(trip_error_mv) > {8 * step_mv}",
            "    let errors = errors + 1",
            "  end",
            "else",
            f"  echo \"conversion {name}: $&decisions{index} locked decisions\"",
            "  let errors = errors + 1",
            "end",
            "",
        ]
    first, last = falling(plan[0]["start"]), falling(plan[-1]["end"])
    lines += [
        f"meas tran supply_current avg i(vdd) from={first:.4f}n to={last:.4f}n",
        f"meas tran pixel_current avg i(vpix) from={first:.4f}n to={last:.4f}n",
        "let power_uw = -1e6 * (supply_current + pixel_current) * supply",
        "print errors power_uw",
    ]
    return "\n".join(lines)


def control(plan, step_mv, gates="v(xchannel.xcore.g2) - v(xchannel.xcore.g1)"):
    """The lines after 'run': supply, lock state and gate difference, then each conversion's measures."""
    return "\n".join([
        "let supply = vecmax(v(vdd))",
        "let high = v(trip) gt (supply / 2)",
        f"let gates = {gates}",
        "let errors = 0",
        "",
        measures(plan, step_mv),
    ])


INCLUDES = ["../cells/channel.spice", "pixel.inc", "seq.inc"]


def deck(step_mv, conversions=CONVERSIONS, includes=INCLUDES, title="three conversions"):
    if not step_mv > 0:
        raise ValueError(f"the ramp step must be positive, not {step_mv} mV")
    plan = schedule(step_mv, conversions)
    stop = falling(plan[-1]["end"]) + 40
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""siecol channel, {title} with seq in the loop
* Generated by benches/make_channel.py (ramp step {step_mv:g} mV); edit the script, not this file.

{include_lines}

* SUPPLY AND REFERENCE
* Both ramp up from zero, so every capacitor, C_hold too, starts discharged.
vdd vdd 0 PWL(0 0 1u {{vdd}})
vpix vpix 0 PWL(0 0 1u {{vdd}})
iref vdd iref PWL(0 0 1u 1u)
rref vdd iref 100meg

* CLOCK
vclk clk_src 0 PULSE(0 {{vdd}} 0 {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)
rclk clk_src clk 1k

* SEQUENCER
vrst rst_n 0 PWL(0 0 {RESET_END_US}u 0 {RESET_END_US + 0.001}u {{vdd}})
vstart start 0 PWL(0 0
{pwl(start_points(plan)[1:])})
xseq vdd 0 clk rst_n start dec az cmp_en trip seq_cosim

* PIXEL
vfd fd_src 0 PWL(0 0
{pwl(pixel_points(plan)[1:])})
rfd fd_src fd 10k
cfd fd 0 2f
xpixel vpix fd col pixel

* RAMP
vramp ramp_src 0 PWL(0 {RAMP_START_V}
{pwl(ramp_points(plan, step_mv)[1:])})
rramp ramp_src ramp 500

xchannel vdd 0 iref col ramp az clk cmp_en dec channel
cdec dec 0 5f

.tran 0.1n {stop:.1f}n 0 2n uic

.control
save v(col) v(ramp) v(trip) v(vdd) v(xchannel.xcore.g2) v(xchannel.xcore.g1) i(vdd) i(vpix)
run
{control(plan, step_mv)}
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-mv", type=float, default=0.25)
    parser.add_argument("--out", default=str(Path(__file__).with_name("channel.sp")))
    args = parser.parse_args()
    try:
        text = deck(args.step_mv)
    except ValueError as error:
        parser.error(str(error))
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
