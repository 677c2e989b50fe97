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
