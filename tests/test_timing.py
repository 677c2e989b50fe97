import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "timing"))
import timing  # noqa: E402

NAMES = ["AUTOZERO", "SETTLE", "STEP", "LAST", "RAMP_CYCLES", "ARM", "LOCK_FIRST", "PERIOD_NS", "FALL_NS", "EDGE_NS",
         "STEP_DOWN_MV", "STEP_MV", "RAMP_EDGE_NS", "TRANSFER", "TRANSFER_DELAY", "DCDS_AUTOZERO", "RESET_STEP",
         "RESET_CYCLES", "RESET_END", "SIGNAL_STEP", "SIGNAL_CYCLES", "DCDS_LAST", "COUNTER_BITS"]
LITERAL = re.compile(r"\b(" + "|".join(NAMES) + r")[ \t]*=[ \t]*[-+]?[0-9.]+[ \t]*[;,)]?[ \t]*(?:#.*|//.*)?$", re.MULTILINE)


# ONE SOURCE
def test_package_is_typed_out_from_the_source():
    result = subprocess.run([sys.executable, str(ROOT / "timing" / "timing.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("folder, pattern", [("rtl", "**/*.sv"), ("benches", "*.py"), ("model", "*.py")])
def test_no_other_copy_of_a_timing_number(folder, pattern):
    copies = []
    for path in sorted((ROOT / folder).glob(pattern)):
        if path.name == "timing_pkg.sv":
            continue
        for match in LITERAL.finditer(path.read_text()):
            copies.append(f"{path.relative_to(ROOT)}: {match.group(0).strip()}")
    assert not copies, "timing numbers written outside timing/timing.toml:\n" + "\n".join(copies)


def test_the_scan_finds_a_copy(tmp_path):
    text = "localparam int AUTOZERO = 64;\nSTEP_DOWN_MV = 16.0  # below the level\n    PERIOD_NS = 20.0\n"
    assert [match.group(1) for match in LITERAL.finditer(text)] == ["AUTOZERO", "STEP_DOWN_MV", "PERIOD_NS"]


def test_noise_bench_holds_follow_the_sequence():
    text = (ROOT / "benches" / "noise.sp").read_text()
    holds = dict(re.findall(r"^let hold_(analog|digital) = ([0-9.e+-]+)$", text, re.MULTILINE))
    # analog: az opens at N(AUTOZERO), the last decision is R(LAST - 1), half a period after N(LAST - 1)
    analog_ns = (timing.LAST - 1 - timing.AUTOZERO) * timing.PERIOD_NS + timing.PERIOD_NS / 2
    # digital: from the first reset decision that can lock to the last signal decision
    digital_ns = (timing.DCDS_LAST - 1 - timing.RESET_STEP - timing.ARM) * timing.PERIOD_NS
    assert float(holds["analog"]) == pytest.approx(analog_ns * 1e-9, rel=1e-9)
    assert float(holds["digital"]) == pytest.approx(digital_ns * 1e-9, rel=1e-9)


# READING THE SOURCE
def write(tmp_path, text):
    path = tmp_path / "timing.toml"
    path.write_text(text)
    return path


def test_source_reads_back():
    data = timing.load()
    assert data["digital"]["signal_step"] == timing.SIGNAL_STEP
    assert timing.DCDS_LAST == timing.SIGNAL_STEP + timing.SIGNAL_CYCLES
    assert timing.LAST == timing.STEP + timing.RAMP_CYCLES


def test_missing_entry_fails(tmp_path):
    text = (ROOT / "timing" / "timing.toml").read_text().replace("signal_cycles = 2112", "")
    with pytest.raises(timing.TimingError, match="signal_cycles"):
        timing.load(write(tmp_path, text))


def test_garbled_source_fails(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.load(write(tmp_path, "[clock\nperiod_ns = 20\n"))
    text = (ROOT / "timing" / "timing.toml").read_text().replace("period_ns = 20.0", 'period_ns = "20"')
    with pytest.raises(timing.TimingError, match="period_ns"):
        timing.load(write(tmp_path, text))


def test_signal_ramp_before_the_transfer_fails(tmp_path):
    text = (ROOT / "timing" / "timing.toml").read_text().replace("signal_step = 320", "signal_step = 260")
    with pytest.raises(timing.TimingError, match="signal ramp"):
        timing.load(write(tmp_path, text))
