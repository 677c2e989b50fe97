#!/usr/bin/env python3
"""Types out the channel decks, three analog CDS conversions and one digital CDS conversion, with the column logic in the loop."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "timing"))
import timing  # noqa: E402

# CLOCK
PERIOD_NS = timing.PERIOD_NS
EDGE_NS = timing.CLOCK_EDGE_NS
FALL_NS = PERIOD_NS / 2 + EDGE_NS / 2  # mid-swing of the falling edge of cycle 0

# SEQUENCE
AUTOZERO = timing.AUTOZERO
STEP = timing.STEP
STEP_DOWN_MV = timing.STEP_DOWN_MV
WINDOW_AFTER_IDEAL_MV = 12.0  # the ramp runs this far past the ideal trip before the next pixel
WINDOW_SHARE = 0.15  # and a share of the signal, for the source follower's gain
GAP = 8  # clocks between the end of one window and the next start

# STIMULUS
RESET_END_US = 8.0
FIRST_START = 420  # falling edge that samples the first start
RAMP_START_V = 0.9
RAMP_EDGE_NS = timing.RAMP_EDGE_NS
PIXEL_EDGE_NS = 10.0
TRANSFER_DELAY = timing.TRANSFER_DELAY
SOURCE_FOLLOWER_GAIN = 0.7  # only sets the size of the floating-diffusion step
RESET_BELOW_SUPPLY = 0.1

CONVERSIONS = [("minus2", -2.0), ("dark", 0.0), ("full", 200.0)]

# DIGITAL CDS
DCDS_LARGEST_MV = 200.0  # largest signal of the digital rows
ERROR_STEPS = 8  # a conversion further than this from ideal is an error
CODE_INPUTS = [f"code{bit}" for bit in range(timing.COUNTER_BITS - 1, -1, -1)]
FLAG_INPUTS = ["reset_miss", "over_range"]

# BRIGHT PIXEL DURING RESET
# The bench pixel's column follows its floating diffusion by about 0.6 at tt, so the floating diffusion
# falls 167 mV for the column's 100 mV. The deck prints the column's own fall.
SUN_FALL_MV = 167.0  # floating diffusion's fall between auto-zero and the reset ramp
SUN_FALL_DELAY = 16  # clocks after az falls
SUN_SIGNAL_MV = 33.0  # further fall at the transfer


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


def dcds_schedule(step_mv, largest_mv=DCDS_LARGEST_MV):
    """Absolute falling edges of one digital CDS conversion."""
    start = FIRST_START
    climb = round((STEP_DOWN_MV + largest_mv + WINDOW_AFTER_IDEAL_MV + WINDOW_SHARE * largest_mv) / step_mv)
    last = start + timing.BENCH_DCDS_LAST
    if not timing.SIGNAL_STEP + climb < timing.BENCH_DCDS_LAST:
        raise ValueError(f"a {largest_mv:g} mV window needs {climb} clocks of signal ramp, past the benches' "
                         f"{timing.BENCH_SIGNAL_CYCLES}")
    return {
        "start": start,
        "release": start + timing.DCDS_AUTOZERO,
        "reset_step": start + timing.RESET_STEP,
        "reset_end": start + timing.RESET_END,
        "transfer": start + timing.RESET_END + timing.DCDS_TRANSFER_DELAY,
        "signal_step": start + timing.SIGNAL_STEP,
        "hold": min(start + timing.SIGNAL_STEP + climb, last),
        "last": last,
    }


def pwl(points):
    return "\n".join(f"+ {time:.4f}n {value}" for time, value in points)


def ramp_run(first, stop, back, step_mv):
    """One ramp: the step down at N(first), a climb until N(stop), then its level until the return at N(back)."""
    points, level = [], RAMP_START_V
    for edge in range(first, stop):
        new = level - STEP_DOWN_MV / 1000 if edge == first else level + step_mv / 1000
        points += [(falling(edge), f"{level:.7f}"), (falling(edge) + RAMP_EDGE_NS, f"{new:.7f}")]
        level = new
    return points + [(falling(back), f"{level:.7f}"), (falling(back) + RAMP_EDGE_NS, RAMP_START_V)]


def ramp_points(plan, step_mv):
    points = [(0.0, RAMP_START_V)]
    for conversion in plan:
        points += ramp_run(conversion["start"] + STEP, conversion["end"], conversion["end"], step_mv)
    return points


def dcds_ramp_points(plan, step_mv):
    return [(0.0, RAMP_START_V),
            *ramp_run(plan["reset_step"], plan["reset_end"], plan["reset_end"], step_mv),
            *ramp_run(plan["signal_step"], plan["hold"], plan["last"], step_mv)]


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


def dcds_pixel_points(plan):
    reset = f"{{vdd-{RESET_BELOW_SUPPLY}}}"
    level = f"{{vdd-{RESET_BELOW_SUPPLY}-signal_mv/{1000 * SOURCE_FOLLOWER_GAIN:g}}}"
    transfer = falling(plan["transfer"])
    return [(0.0, 0), (1000.0, reset), (transfer, reset), (transfer + PIXEL_EDGE_NS, level)]


def sun_pixel_points(plan):
    """A pixel that saturates during reset: the column falls after az opens, then again at the transfer."""
    reset = f"{{vdd-{RESET_BELOW_SUPPLY}}}"
    fallen = f"{{vdd-{RESET_BELOW_SUPPLY}-{SUN_FALL_MV / 1000:.6f}}}"
    level = f"{{vdd-{RESET_BELOW_SUPPLY}-{(SUN_FALL_MV + SUN_SIGNAL_MV) / 1000:.6f}}}"
    fall = falling(plan["release"] + SUN_FALL_DELAY)
    transfer = falling(plan["transfer"])
    return [(0.0, 0), (1000.0, reset), (fall, reset), (fall + PIXEL_EDGE_NS, fallen),
            (transfer, fallen), (transfer + PIXEL_EDGE_NS, level)]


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
            f"  if abs(trip_error_mv) > {ERROR_STEPS * step_mv}",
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


def level_at_strobe():
    """Loop body that reads output $name across the strobe; one within 10 % of a rail, or else it is garbled."""
    return [
        "  let level = supply / 2",  # so that a missing output reads as garbled
        "  let level = v($name)",
        "  let one = vecmin(level * inside + supply * (1 - inside)) gt 0.9 * supply",
        "  let zero = vecmax(level * inside) lt 0.1 * supply",
        "  let garbled = garbled + 1 - one - zero",
    ]


def code_at_strobe():
    """Lines that read the two's complement code at the strobe into code, counting garbled outputs."""
    bits = len(CODE_INPUTS)
    return [
        "let garbled = 0",
        "let word = 0",
        f"foreach name {' '.join(CODE_INPUTS)}",
        *level_at_strobe(),
        "  let word = 2 * word + one",
        "end",
        f"let code = word - {2 ** bits} * (word ge {2 ** (bits - 1)})",
    ]


def dcds_control(plan, step_mv):
    """The lines after 'run' of a digital conversion: column levels, then the code and flags at the valid strobe."""
    lines = [
        "let supply = vecmax(v(vdd))",
        "let errors = 0",
        "",
        "* COLUMN LEVELS",
        "let col_reset = -1",
        f"meas tran col_reset find v(col) at={falling(plan['reset_step']) - 2:.4f}n",
        "let col_signal = -1",
        f"meas tran col_signal find v(col) at={falling(plan['signal_step']) - 2:.4f}n",
        "",
        "* VALID STROBE",
        "let strobe = v(valid) gt (supply / 2)",
        "let samples = length(strobe)",
        "let rises = strobe[1,samples-1] * (1 - strobe[0,samples-2])",
        "let strobes = floor(mean(rises) * (samples - 1) + 0.5)",
        "let first = vecmin(time * strobe + (1 - strobe))",
        # Code and valid are loaded at the same falling edge, so their edges are skipped.
        f"let inside = (time ge first + 2n) * (time le first + {PERIOD_NS - 2:g}n)",
        "",
        "* CODE AND FLAGS",
        *code_at_strobe(),
        "let flags = 0",
        f"foreach name {' '.join(FLAG_INPUTS)}",
        *level_at_strobe(),
        "  let flags = flags + one",
        "end",
        "",
        "* RESULT",
        "if col_reset < 0 | col_signal < 0",
        "  echo \"digital conversion: column level not measured\"",
        "  let errors = 1",
        "else",
        "  if strobes <> 1",
        "    echo \"digital conversion: $&strobes valid strobes\"",
        "    let errors = 1",
        "  else",
        "    if garbled > 0",
        "      echo \"digital conversion: $&garbled outputs neither high nor low at the valid strobe\"",
        "      let errors = 1",
        "    else",
        f"      let code_error_mv = code * {step_mv:g} - 1000 * (col_reset - col_signal)",
        "      print code code_error_mv",
        "      if flags > 0",
        "        echo \"digital conversion: $&flags flags set\"",
        "        let errors = 1",
        "      end",
        f"      if abs(code_error_mv) > {ERROR_STEPS * step_mv:g}",
        "        let errors = 1",
        "      end",
        "    end",
        "  end",
        "end",
        "print errors",
    ]
    return "\n".join(lines)


def sun_control(plan):
    """The lines after 'run' of the bright-pixel case: the column's fall before the reset ramp, code and flags."""
    return "\n".join([
        "let supply = vecmax(v(vdd))",
        f"meas tran col_az find v(col) at={falling(plan['release']) - 2:.4f}n",
        f"meas tran col_reset find v(col) at={falling(plan['reset_step']) - 2:.4f}n",
        "let col_fall_mv = 1000 * (col_az - col_reset)",
        "print col_fall_mv",
        "let strobe = v(valid) gt (supply / 2)",
        "let first = vecmin(time * strobe + (1 - strobe))",
        f"let inside = (time ge first + 2n) * (time le first + {PERIOD_NS - 2:g}n)",
        *code_at_strobe(),
        *[line for flag in FLAG_INPUTS
          for line in [f"set name = {flag}", *[step[2:] for step in level_at_strobe()], f"let {flag}_flag = one"]],
        "print code reset_miss_flag over_range_flag garbled",
    ])


INCLUDES = ["../cells/channel.spice", "pixel.inc", "column.inc"]
DIGITAL_INCLUDES = ["../cells/channel.spice", "pixel.inc", "column_bench.inc"]
PRODUCT_LOGIC = "$ROOT/build/column.vvp"
BENCH_LOGIC = "$ROOT/build/column_bench.vvp"


def bench_wrapper():
    """column.inc with the logic that the digital benches run, built with the benches' signal ramp."""
    text = (HERE / "column.inc").read_text()
    if text.count(PRODUCT_LOGIC) != 1:
        raise ValueError(f"column.inc must name {PRODUCT_LOGIC} once")
    header = ("* Generated by benches/make_channel.py from column.inc, with the logic built for the benches' signal\n"
              f"* ramp of {timing.BENCH_SIGNAL_CYCLES} clocks; edit column.inc, not this file.\n")
    return header + text.replace(PRODUCT_LOGIC, BENCH_LOGIC)
LOGIC_OUTPUTS = "az cmp_en band trip valid reset_miss over_range"


def supply_and_clock():
    return f"""* SUPPLY AND REFERENCE
* Both ramp up from zero, so every capacitor, C_hold too, starts discharged.
vdd vdd 0 PWL(0 0 1u {{vdd}})
vpix vpix 0 PWL(0 0 1u {{vdd}})
iref vdd iref PWL(0 0 1u 1u)
rref vdd iref 100meg

* CLOCK
vclk clk_src 0 PULSE(0 {{vdd}} 0 {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)
rclk clk_src clk 1k"""


def deck(step_mv, conversions=CONVERSIONS, includes=INCLUDES, title="three conversions"):
    if not step_mv > 0:
        raise ValueError(f"the ramp step must be positive, not {step_mv} mV")
    plan = schedule(step_mv, conversions)
    stop = falling(plan[-1]["end"]) + 40
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""siecol channel, {title} with the column logic in the loop
* Generated by benches/make_channel.py (ramp step {step_mv:g} mV); edit the script, not this file.

{include_lines}

{supply_and_clock()}

* SEQUENCER
vrst rst_n 0 PWL(0 0 {RESET_END_US}u 0 {RESET_END_US + 0.001}u {{vdd}})
vstart start 0 PWL(0 0
{pwl(start_points(plan)[1:])})
xcolumn vdd 0 clk rst_n start 0 dec {LOGIC_OUTPUTS}
+ {' '.join(CODE_INPUTS)} column_cosim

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

xchannel vdd 0 iref col ramp az band clk cmp_en dec channel
cdec dec 0 5f

.tran 0.1n {stop:.1f}n 0 2n uic

.control
save v(col) v(ramp) v(trip) v(vdd) v(xchannel.xcore.g2) v(xchannel.xcore.g1) i(vdd) i(vpix)
run
{control(plan, step_mv)}
.endc
"""


def digital_deck(step_mv, signal_mv, largest_mv, includes, title, pixel=dcds_pixel_points, readout=None):
    if not step_mv > 0:
        raise ValueError(f"the ramp step must be positive, not {step_mv} mV")
    plan = dcds_schedule(step_mv, largest_mv)
    stop = falling(plan["last"] + 1) + 40
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""siecol channel, {title} with the column logic in the loop
* Generated by benches/make_channel.py (ramp step {step_mv:g} mV); edit the script, not this file.

{include_lines}

.param signal_mv={signal_mv:g}

{supply_and_clock()}

* COLUMN LOGIC
vrst rst_n 0 PWL(0 0 {RESET_END_US}u 0 {RESET_END_US + 0.001}u {{vdd}})
vstart start 0 PWL(0 0
{pwl(start_points([plan])[1:])})
xcolumn vdd 0 clk rst_n start vdd dec {LOGIC_OUTPUTS}
+ {' '.join(CODE_INPUTS)} column_cosim

* PIXEL
* The charge transfers after the ramp's return and settles before the signal ramp.
vfd fd_src 0 PWL(0 0
{pwl(pixel(plan)[1:])})
rfd fd_src fd 10k
cfd fd 0 2f
xpixel vpix fd col pixel

* RAMP
* The signal ramp stops climbing at N{plan['hold']}, past the window of a {largest_mv:g} mV signal
* (about 215 mV of column at ff_hot), and holds until the end. Its cost is then the same at every level.
vramp ramp_src 0 PWL(0 {RAMP_START_V}
{pwl(dcds_ramp_points(plan, step_mv)[1:])})
rramp ramp_src ramp 500

xchannel vdd 0 iref col ramp az band clk cmp_en dec channel
cdec dec 0 5f

.tran 0.1n {stop:.1f}n 0 2n uic

.control
save v(col) v(ramp) v(trip) v(vdd) v(valid) {' '.join(f'v({name})' for name in CODE_INPUTS + FLAG_INPUTS)}
run
{readout(plan) if readout else dcds_control(plan, step_mv)}
.endc
"""


def dcds_deck(step_mv, signal_mv, includes=DIGITAL_INCLUDES, title="one digital CDS conversion"):
    """One digital conversion at a fixed signal."""
    return digital_deck(step_mv, signal_mv, abs(signal_mv), includes, title)


def sun_deck(step_mv):
    """A digital conversion of a pixel that saturates during reset (the black-sun case)."""
    return digital_deck(step_mv, 0, SUN_FALL_MV + SUN_SIGNAL_MV, DIGITAL_INCLUDES,
                        "a pixel bright during reset in digital CDS", pixel=sun_pixel_points, readout=sun_control)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-mv", type=float, default=timing.STEP_MV)
    parser.add_argument("--out", help="analog deck (with neither option: benches/channel.sp and channel_dcds.sp)")
    parser.add_argument("--dcds-out", help="digital deck, for the signals of the digital rows")
    parser.add_argument("--sun-out", help="digital deck of a pixel bright during reset")
    args = parser.parse_args()
    if args.sun_out:
        Path(args.sun_out).write_text(sun_deck(args.step_mv))
        return
    if not args.out and not args.dcds_out:
        args.out, args.dcds_out = HERE / "channel.sp", HERE / "channel_dcds.sp"
    try:
        if args.out:
            Path(args.out).write_text(deck(args.step_mv))
        if args.dcds_out:
            Path(args.dcds_out).write_text(digital_deck(args.step_mv, 0, DCDS_LARGEST_MV, DIGITAL_INCLUDES,
                                                        "one digital CDS conversion"))
            (Path(args.dcds_out).parent / "column_bench.inc").write_text(bench_wrapper())
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
