import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "crosstalk.sp"

# Each strip's g2 - g1 and latch pins follow the ramp and the other strip's column linearly, with couplings
# that differ by side, so that a swapped direction or sign shows.
ATTENUATION = 0.48
GAIN = 50.0
COUPLING = {"left": {"gates": -3e-5, "pins": 0.0}, "right": {"gates": 2e-5, "pins": 1e-4}}
FALL = -0.93

STUBS = """
.subckt pixel vpix fd col
bcol col 0 v=v(fd)-0.8
.ends
.subckt core_left ramp other
bg1 g1 0 v=0.8
bg2 g2 0 v=0.8+{a}*(v(ramp)-0.9)+{gates_left}*(v(other)-0.9)
.ends
.subckt core_right ramp other
bg1 g1 0 v=0.8
bg2 g2 0 v=0.8+{a}*(v(ramp)-0.9)+{gates_right}*(v(other)-0.9)
.ends
.subckt latch_left ramp other
bp gate_p 0 v=0.9
b{pin_n} gate_n 0 v=0.9-{g}*({a}*(v(ramp)-0.9)+{gates_left}*(v(other)-0.9))+{pins_left}*(v(other)-0.9)
.ends
.subckt latch_right ramp other
bp gate_p 0 v=0.9
bn gate_n 0 v=0.9-{g}*({a}*(v(ramp)-0.9)+{gates_right}*(v(other)-0.9))+{pins_right}*(v(other)-0.9)
.ends
.subckt strip_left ramp other
xcore ramp other core_left
xlatch ramp other latch_left
.ends
.subckt strip_right ramp other
xcore ramp other core_right
xlatch ramp other latch_right
.ends
.subckt pair vdd vss ramp clk az band en iref_left col_left dec_left iref_right col_right dec_right
xleft ramp col_right strip_left
xright ramp col_left strip_right
rdec_left dec_left 0 1k
rdec_right dec_right 0 1k
.ends
"""


def run(tmp_path, pin_n="n"):
    stubs = STUBS.format(a=ATTENUATION, g=GAIN, pin_n=pin_n,
                         gates_left=COUPLING["left"]["gates"], pins_left=COUPLING["left"]["pins"],
                         gates_right=COUPLING["right"]["gates"], pins_right=COUPLING["right"]["pins"])
    if pin_n != "n":
        stubs = stubs.replace(f"b{pin_n} gate_n 0", f"b{pin_n} gate_x 0")
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include .*$", "", body)
    deck = tmp_path / "crosstalk.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{stubs}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def expected_mv(victim, key):
    coupling = COUPLING[victim]
    if key == "gates":
        return -1000 * coupling["gates"] * FALL / ATTENUATION
    return 1000 * (coupling["pins"] - GAIN * coupling["gates"]) * FALL / (GAIN * ATTENUATION)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_known_shifts_in_each_direction(tmp_path):
    figures = run(tmp_path)
    assert figures["left_to_right_mv"] == pytest.approx(expected_mv("right", "pins"), rel=1e-3)
    assert figures["right_to_left_mv"] == pytest.approx(expected_mv("left", "pins"), rel=1e-3)
    assert figures["left_to_right_gates_mv"] == pytest.approx(expected_mv("right", "gates"), rel=1e-3)
    assert figures["right_to_left_gates_mv"] == pytest.approx(expected_mv("left", "gates"), rel=1e-3)
    total = abs(expected_mv("right", "pins")) + abs(expected_mv("left", "pins"))
    assert figures["shift_mv"] == pytest.approx(total, rel=1e-3)
    assert figures["gain_left"] == pytest.approx(-GAIN * ATTENUATION, rel=1e-3)
    assert figures["attenuation_right"] == pytest.approx(ATTENUATION, rel=1e-3)
    assert figures["swing_left_v"] == pytest.approx(-FALL, rel=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_pin_gives_no_figure(tmp_path):
    figures = run(tmp_path, pin_n="x")
    assert "shift_mv" not in figures
