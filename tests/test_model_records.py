import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_run"


def record(script, run, tmp_path, *options):
    return subprocess.run([sys.executable, str(ROOT / "model" / script), "--run", str(run),
                           "--out", str(tmp_path / "plot.png"), *options],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


@pytest.fixture
def run(tmp_path):
    """A copy of the case run that a test may break."""
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# FIXED-PATTERN NOISE
def test_fpn_in_both_modes(tmp_path):
    result = record("fpn.py", CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    # mean and sigma from the 3-sigma values of values.csv
    assert figures["analog_offset_sigma_uv"] == pytest.approx((742.41 + 544.96) / 6, abs=0.1)
    assert figures["dcds_offset_sigma_uv"] == pytest.approx((29.29 + 22.53) / 6, abs=0.1)
    assert figures["dcds_fpn_0mv_uv"] < figures["analog_fpn_0mv_uv"]
    assert figures["dcds_sink_part_200mv_uv"] == figures["analog_sink_part_200mv_uv"] > 0
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_fpn_without_the_digital_offset_row(run, tmp_path):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("dcds_")))
    result = record("fpn.py", run, tmp_path)
    assert result.returncode != 0
    assert "dcds_offset" in result.stderr
    assert record("fpn.py", run, tmp_path, "--mode", "analog").returncode == 0


@pytest.mark.parametrize("broken", ["garbled value", "no sweep", "short sweep", "no parameters"])
def test_fpn_fails_plainly(run, tmp_path, broken):
    spec = run / "spec"
    if broken == "garbled value":
        edit(spec / "values.csv", "-0.02252544610564249", "abc")
    elif broken == "no sweep":
        (spec / "sink" / "tt" / "sink_sweep.txt").unlink()
    elif broken == "short sweep":
        sweep = spec / "sink" / "tt" / "sink_sweep.txt"
        sweep.write_text("".join(sweep.read_text().splitlines(True)[:8]))
    else:
        (spec / "model" / "tt" / "params.json").unlink()
    result = record("fpn.py", run, tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("fpn: ")
    assert not (tmp_path / "plot.png").exists()


# NOISE HISTOGRAM
def test_histogram_in_both_modes(tmp_path):
    result = record("histogram.py", CASE, tmp_path, "--count", "4000")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["analog_no_lock"] == 0 and figures["dcds_no_code"] == 0
    # each mode's spread is its noise bench figure with the staircase's quantisation added (one decision
    # in analog CDS, two in digital CDS), within the scatter of 4000 conversions
    quantisation_uv = 250 / 12**0.5
    assert figures["analog_sigma_uv"] == pytest.approx(
        (figures["analog_noise_bench_uv"] ** 2 + quantisation_uv**2) ** 0.5, rel=0.05)
    assert figures["dcds_sigma_uv"] == pytest.approx(
        (figures["dcds_noise_bench_uv"] ** 2 + 2 * quantisation_uv**2) ** 0.5, rel=0.05)
    assert (tmp_path / "plot.png").stat().st_size > 0


def test_histogram_without_a_digital_noise_figure(run, tmp_path):
    log = run / "spec" / "noise" / "tt" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("dcds_flicker_uv")))
    result = record("histogram.py", run, tmp_path, "--count", "100")
    assert result.returncode != 0
    assert "dcds_flicker_uv" in result.stderr
    assert record("histogram.py", run, tmp_path, "--count", "100", "--mode", "analog").returncode == 0


@pytest.mark.parametrize("broken", ["garbled figure", "figure twice", "no noise log", "no parameters"])
def test_histogram_fails_plainly(run, tmp_path, broken):
    spec = run / "spec"
    log = spec / "noise" / "tt" / "run.log"
    if broken == "garbled figure":
        edit(log, "dcds_uv = 1.9622016932e+02", "dcds_uv = nan")
    elif broken == "figure twice":
        log.write_text(log.read_text() + "compare_uv = 1.3e+02\n")
    elif broken == "no noise log":
        log.unlink()
    else:
        (spec / "model" / "tt" / "params.json").unlink()
    result = record("histogram.py", run, tmp_path, "--count", "100")
    assert result.returncode != 0
    assert result.stderr.startswith("histogram: ")
    assert not (tmp_path / "plot.png").exists()
