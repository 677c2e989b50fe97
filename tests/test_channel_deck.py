import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_channel  # noqa: E402


def ramp_at(points, time_ns):
    times = np.array([point[0] for point in points])
    values = np.array([float(point[1]) for point in points])
    return np.interp(time_ns, times, values)


# SCHEDULE AND STIMULUS
def test_ideal_edge_of_a_dark_conversion():
    plan = make_channel.schedule(0.25)
    dark = next(conversion for conversion in plan if conversion["signal_mv"] == 0)
    assert dark["ideal"] == dark["start"] + 128 + 64


@pytest.mark.parametrize("step_mv", [0.25, 0.0625])
def test_ramp_meets_each_signal_at_its_ideal_edge(step_mv):
    plan = make_channel.schedule(step_mv)
    points = make_channel.ramp_points(plan, step_mv)
    for conversion in plan:
        # R(k) is the rising edge after N(k).
        rising_edge_ns = make_channel.PERIOD_NS * (conversion["ideal"] + 1)
        level = ramp_at(points, rising_edge_ns)
        assert level == pytest.approx(make_channel.RAMP_START_V + conversion["signal_mv"] / 1000, abs=1e-7)


def test_ramp_steps_down_then_climbs_on_falling_edges():
    plan = make_channel.schedule(0.25)
    points = make_channel.ramp_points(plan, 0.25)
    step_edge = plan[0]["start"] + make_channel.STEP
    before = ramp_at(points, make_channel.falling(step_edge) - 1)
    after = ramp_at(points, make_channel.falling(step_edge) + 5)
    later = ramp_at(points, make_channel.falling(step_edge + 4) + 5)
    assert after - before == pytest.approx(-0.016, abs=1e-9)
    assert later - after == pytest.approx(4 * 0.25e-3, abs=1e-9)


def test_pixel_falls_for_a_positive_signal():
    plan = make_channel.schedule(0.25)
    text = make_channel.pwl(make_channel.pixel_points(plan))
    drop = 0.2 / make_channel.SOURCE_FOLLOWER_GAIN
    assert f"{{vdd-0.1-({drop:.6f})}}" in text


def test_step_must_be_positive():
    with pytest.raises(ValueError):
        make_channel.deck(0)
    with pytest.raises(ValueError):
        make_channel.deck(-0.25)


# MEASUREMENT
def synthetic_deck(plan):
    """Ideal waveforms with known trip errors: +0.5 mV, then -0.25 mV on a 100 mV swing, then no trip."""
    falling = make_channel.falling
    period = make_channel.PERIOD_NS
    col, ramp, trip = [(0, 1.0)], [(0, 0.9)], [(0, 0.0)]
    cases = [(0.0, 0.5e-3, True), (0.1, 0.1 - 0.25e-3, True), (0.05, 0.05, False)]
    for conversion, (swing, rise, trips) in zip(plan, cases):
        transfer = falling(conversion["start"] + make_channel.AUTOZERO) + 50
        decided = period * (conversion["ideal"] + 1)
        end = falling(conversion["end"])
        col += [(transfer, 1.0), (transfer + 10, 1.0 - swing), (end, 1.0 - swing), (end + 10, 1.0)]
        ramp += [(decided - 15, 0.9), (decided - 14, 0.9 + rise), (end, 0.9 + rise), (end + 1, 0.9)]
        if trips:
            trip += [(decided + 10, 0.0), (decided + 10.2, 1.8), (end, 1.8), (end + 5, 0.0)]
    stop = falling(plan[-1]["end"]) + 40

    def source(name, points):
        return f"v{name} {name} 0 PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"

    return "\n".join([
        "synthetic channel waveforms",
        "vvdd vdd 0 1.8",
        "rvdd vdd 0 18k",
        "vvpix vpix 0 1.8",
        "rvpix vpix 0 180k",
        source("col", col), source("ramp", ramp), source("trip", trip),
        "vg2 g2 0 0.8", "vg1 g1 0 0.8",
        "rcol col 0 1meg", "rramp ramp 0 1meg", "rtrip trip 0 1meg", "rg2 g2 0 1meg", "rg1 g1 0 1meg",
        f".tran 0.1n {stop:.1f}n 0 1n",
        ".control",
        "run",
        make_channel.control(plan, 0.25, gates="v(g2) - v(g1)").replace("i(vdd)", "i(vvdd)").replace("i(vpix)", "i(vvpix)"),
        ".endc",
        ".end",
    ])


def printed(output, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)]


def test_measured_trip_errors(tmp_path):
    plan = make_channel.schedule(0.25)
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(plan))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    assert printed(done.stdout, "trip_error_mv") == pytest.approx([0.5, -0.25], abs=1e-3)
    assert printed(done.stdout, "errors") == [1]
    assert "conversion full: 0 locked decisions" in done.stdout


# DIGITAL CDS SCHEDULE
def test_digital_edges_follow_the_timing():
    timing = make_channel.timing
    plan = make_channel.dcds_schedule(0.25)
    start = plan["start"]
    assert plan["release"] - start == timing.DCDS_AUTOZERO
    assert plan["reset_step"] - start == timing.RESET_STEP
    assert plan["reset_end"] - start == timing.RESET_END
    assert plan["signal_step"] - start == timing.SIGNAL_STEP
    # the bench's logic is built with the shorter signal ramp of [bench] in timing.toml
    assert plan["last"] - start == timing.BENCH_DCDS_LAST
    assert timing.BENCH_DCDS_LAST < timing.DCDS_LAST


def test_digital_ramps_step_climb_hold_and_return():
    falling = make_channel.falling
    plan = make_channel.dcds_schedule(0.25)
    points = make_channel.dcds_ramp_points(plan, 0.25)
    for first in [plan["reset_step"], plan["signal_step"]]:
        before = ramp_at(points, falling(first) - 1)
        after = ramp_at(points, falling(first) + 5)
        later = ramp_at(points, falling(first + 4) + 5)
        assert before == pytest.approx(make_channel.RAMP_START_V, abs=1e-9)
        assert after - before == pytest.approx(-0.016, abs=1e-9)
        assert later - after == pytest.approx(4 * 0.25e-3, abs=1e-9)
    assert ramp_at(points, falling(plan["reset_end"]) + 5) == pytest.approx(make_channel.RAMP_START_V, abs=1e-9)
    held = ramp_at(points, falling(plan["hold"]) + 5)
    assert held == pytest.approx(ramp_at(points, falling(plan["last"]) - 5), abs=1e-9)
    assert held - make_channel.RAMP_START_V > 0.215
    assert ramp_at(points, falling(plan["last"]) + 5) == pytest.approx(make_channel.RAMP_START_V, abs=1e-9)


def test_digital_pixel_transfers_between_the_ramps():
    plan = make_channel.dcds_schedule(0.25)
    transfer, _ = [time for time, _ in make_channel.dcds_pixel_points(plan)[2:]]
    analog_settle = make_channel.STEP - make_channel.AUTOZERO - make_channel.TRANSFER_DELAY
    assert transfer > make_channel.falling(plan["reset_end"])
    assert transfer <= make_channel.falling(plan["signal_step"] - analog_settle)


def test_digital_deck_takes_the_signal_as_a_parameter():
    text = make_channel.digital_deck(0.25, 0, 200, make_channel.INCLUDES, "test")
    assert ".param signal_mv=0" in text
    assert "{vdd-0.1-signal_mv/700}" in text
    assert ".param signal_mv=50\n" in make_channel.dcds_deck(0.25, 50)
    with pytest.raises(ValueError):
        make_channel.dcds_deck(0, 50)


@pytest.mark.parametrize("text, mode", [(make_channel.deck(0.25), "0"), (make_channel.dcds_deck(0.25, 0), "vdd")])
def test_mode_pin(text, mode):
    nodes = re.search(r"(?m)^xcolumn (.*)$", text)[1].split()
    assert nodes[5] == mode


# CODE READOUT
def synthetic_dcds_deck(plan, code, swing_mv, strobes=1, garbled=(), flags=(), missing=(), early_mv=0.0,
                        readout=None):
    """Ideal logic outputs loaded at the end edge, and a column that falls by early_mv after az opens and by
    swing_mv at the transfer."""
    falling = make_channel.falling
    period = make_channel.PERIOD_NS
    load = falling(plan["last"]) + 0.3
    word = code % (1 << len(make_channel.CODE_INPUTS))
    transfer = falling(plan["transfer"])
    early = falling(plan["release"]) + 100
    fallen = 1.0 - early_mv / 1000
    stop = falling(plan["last"] + 2 * strobes + 1) + 40
    lines = [
        "synthetic digital conversion",
        "vvdd vdd 0 1.8",
        f"vcol col 0 PWL(0 1.0 {early:.4f}n 1.0 {early + 10:.4f}n {fallen:.6f} {transfer:.4f}n {fallen:.6f} "
        f"{transfer + 10:.4f}n {fallen - swing_mv / 1000:.6f})",
    ]
    valid = [(0, 0)]
    for index in range(strobes):
        rise = load + 2 * period * index
        valid += [(rise, 0), (rise + 0.2, 1.8), (rise + period, 1.8), (rise + period + 0.2, 0)]
    lines.append("vvalid valid 0 PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in valid) + ")")
    outputs = {name: (word >> (len(make_channel.CODE_INPUTS) - 1 - position)) & 1
               for position, name in enumerate(make_channel.CODE_INPUTS)}
    outputs |= {name: int(name in flags) for name in make_channel.FLAG_INPUTS}
    for name, bit in outputs.items():
        if name not in missing:
            level = 0.9 if name in garbled else 1.8 * bit
            lines.append(f"v{name} {name} 0 PWL(0 0 {load:.4f}n 0 {load + 0.2:.4f}n {level})")
    lines += [
        f".tran 1n {stop:.1f}n 0 2n",
        ".control",
        "run",
        readout(plan) if readout else make_channel.dcds_control(plan, 0.25),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def run_synthetic(tmp_path, **case):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_dcds_deck(make_channel.dcds_schedule(0.25), **case))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


@pytest.mark.parametrize("code, swing_mv, error_mv", [(37, 9.5, -0.25), (-8, -2.1, 0.1), (0, 0.0, 0.0),
                                                      (2047, 511.75, 0.0), (-2048, -512.0, 0.0)])
def test_code_is_read_in_twos_complement(tmp_path, code, swing_mv, error_mv):
    output = run_synthetic(tmp_path, code=code, swing_mv=swing_mv)
    assert printed(output, "code") == [code]
    assert printed(output, "code_error_mv") == pytest.approx([error_mv], abs=1e-3)
    assert printed(output, "errors") == [0]


def test_code_far_from_the_swing_is_an_error(tmp_path):
    output = run_synthetic(tmp_path, code=800, swing_mv=150.0)
    assert printed(output, "code_error_mv") == pytest.approx([50.0], abs=1e-3)
    assert printed(output, "errors") == [1]


def test_flag_is_an_error(tmp_path):
    output = run_synthetic(tmp_path, code=40, swing_mv=10.0, flags=("over_range",))
    assert printed(output, "code") == [40]
    assert printed(output, "errors") == [1]


@pytest.mark.parametrize("case", [{"garbled": ("code4",)}, {"garbled": ("reset_miss",)}, {"missing": ("code3",)},
                                  {"strobes": 0}, {"strobes": 2}])
def test_bad_readout_is_an_error(tmp_path, case):
    output = run_synthetic(tmp_path, **({"code": 37, "swing_mv": 9.25} | case))
    assert printed(output, "code") == []
    assert printed(output, "errors") == [1]


@pytest.mark.parametrize("flags", [("reset_miss",), ("over_range",), ("reset_miss", "over_range")])
def test_bright_pixel_readout(tmp_path, flags):
    output = run_synthetic(tmp_path, code=2047, swing_mv=100.0, early_mv=100.0, flags=flags,
                           readout=make_channel.sun_control)
    assert printed(output, "col_fall_mv") == pytest.approx([100.0], abs=1e-3)
    assert printed(output, "code") == [2047]
    assert printed(output, "reset_miss_flag") == [int("reset_miss" in flags)]
    assert printed(output, "over_range_flag") == [int("over_range" in flags)]
    assert printed(output, "garbled") == [0]


def test_bright_pixel_readout_garbled(tmp_path):
    output = run_synthetic(tmp_path, code=-3, swing_mv=0.0, garbled=("over_range",), readout=make_channel.sun_control)
    assert printed(output, "code") == [-3]
    assert printed(output, "garbled") == [1]


# THE COMMITTED DECKS ARE THE GENERATOR'S OUTPUT
BENCHES = Path(make_channel.__file__).resolve().parent


@pytest.mark.parametrize("args, names", [
    (["--out", "--dcds-out"], ["channel.sp", "channel_dcds.sp", "column_bench.inc"]),
    (["--step-mv", "0.0625", "--out"], ["channel_fine.sp"]),
    (["--sun-out"], ["channel_sun.sp"]),
])
def test_committed_decks_are_up_to_date(tmp_path, args, names):
    outputs = iter(names)
    args = [f"{arg}={tmp_path / next(outputs)}" if arg.endswith("-out") else arg for arg in args]
    subprocess.run([sys.executable, str(BENCHES / "make_channel.py"), *args], check=True)
    for name in names:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), f"{name}: run make decks"
