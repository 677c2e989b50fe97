import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def flicker_lines():
    """The noise bench's own lines that weight and integrate the excess density."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    block = re.search(r"^\* FLICKER ACROSS THE HOLD\n(.*?^set flicker_digital = .*?$)", text, re.MULTILINE | re.DOTALL)
    assert block, "noise.sp has no flicker block"
    return block.group(1)


def holds():
    text = (ROOT / "benches" / "noise.sp").read_text()
    values = dict(re.findall(r"^let hold_(analog|digital) = ([0-9.e+-]+)$", text, re.MULTILINE))
    return float(values["analog"]), float(values["digital"])


def integrate(tmp_path, excess):
    """Runs the block on an ac grid of 100 Hz to 1 MHz with the given excess density (an ngspice expression of f)."""
    deck = tmp_path / "flicker.sp"
    deck.write_text(f"""flicker integration
vin in 0 dc 0 ac 1
rin in 0 1k
.control
ac dec 20 100 1e6
let f = real(frequency)
let excess = {excess}
{flicker_lines()}
echo "flicker_analog = $flicker_analog"
echo "flicker_digital = $flicker_digital"
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(flicker_analog|flicker_digital) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"flicker_analog", "flicker_digital"}, result.stdout
    return float(found["flicker_analog"]), float(found["flicker_digital"])


def weighted(density, hold, low=100.0, high=1e6, points=2_000_001):
    """Reference integral of density(f) 4 sin^2(pi f T) on a fine linear grid."""
    f = np.linspace(low, high, points)
    values = density(f) * 4 * np.sin(math.pi * f * hold) ** 2
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(f)))


def test_white_excess_has_the_exact_cds_weight(tmp_path):
    level = 1e-16
    analog, digital = integrate(tmp_path, f"{level} + 0*f")
    for value, hold in zip((analog, digital), holds()):
        exact = level * (2 * (1e6 - 100) - (math.sin(2 * math.pi * 1e6 * hold) - math.sin(2 * math.pi * 100 * hold)) / (math.pi * hold))
        assert value == pytest.approx(exact, rel=1e-4)


def test_one_over_f_excess_against_a_fine_grid(tmp_path):
    constant = 1e-12
    analog, digital = integrate(tmp_path, f"{constant}/f")
    for value, hold in zip((analog, digital), holds()):
        assert value == pytest.approx(weighted(lambda f: constant / f, hold), rel=0.02)


def test_weight_suppresses_what_is_slow_against_the_hold(tmp_path):
    # Below 1/T the weight goes as (2 pi f T)^2, so a density confined there contributes almost nothing.
    analog, _ = integrate(tmp_path, "1e-12*(f lt 1000)")
    assert analog < 0.05 * 1e-12 * 1000
