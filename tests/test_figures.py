import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import figures  # noqa: E402
import plot_trip  # noqa: E402
import runs  # noqa: E402

# Lines as ngspice writes them in batch mode, with a meas that fails and a printed table
LOG = """
Note: Compatibility modes selected: hs a
Circuit: * run at tt, 1.8 v, 27 c
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2011
vaz_v               =  7.926441e-01
avgb                =  1.321206e-01 from=  0.000000e+00 to=  1.000100e-06
rise_ns             =  8.000000e-07 targ=  9.000000e-07 trig=  1.000000e-07
Error: measure  bad  when(WHEN) : out of interval
 meas tran bad when v(b)=5 cross=1 failed!
VAZ_V = 7.92644e-01
errors = 0.000000e+00
Index   time            vec
0\t0.000000e+00\t0.000000e+00\t
"""


def test_parse_reads_meas_and_print_lines():
    found = figures.parse(LOG, "log")
    assert set(found) == {"vaz_v", "avgb", "rise_ns", "errors"}
    assert found["avgb"] == [pytest.approx(0.1321206)]
    assert found["rise_ns"] == [pytest.approx(8e-7)]
    assert len(found["vaz_v"]) == 2


@pytest.mark.parametrize("line", ["x = garbled", "x = nan", "x = 1.0 mV", "x = 1.0, 2.0", "x =", "x = 1e999"])
def test_a_line_in_the_form_of_a_figure_without_a_number_fails(line):
    with pytest.raises(figures.FigureError, match="line 2"):
        figures.parse(f"y = 1.0\n{line}\n", "log")


def test_a_figure_measured_and_printed_counts_once():
    # meas prints seven digits and print six, so the two texts differ and the finer one is kept
    assert figures.single(figures.parse(LOG, "log"), "vaz_v", "log") == 0.7926441


@pytest.mark.parametrize("second", ["7.92645e-01", "7.8e-01", "-7.926441e-01"])
def test_a_figure_printed_twice_with_different_values_fails(second):
    found = figures.parse(f"vaz_v = 7.926441e-01\nvaz_v = {second}\n", "log")
    with pytest.raises(figures.FigureError, match="different values"):
        figures.single(found, "vaz_v", "log")


def test_roundings_of_one_number_agree():
    assert figures.agree(figures.Printed("1.234565"), figures.Printed("1.23456"))
    assert figures.agree(figures.Printed("1.234565"), figures.Printed("1.23457"))
    assert not figures.agree(figures.Printed("0"), figures.Printed("1"))
    assert not figures.agree(figures.Printed("1.0e-3"), figures.Printed("1.1e-3"))


def test_an_absent_figure_fails():
    with pytest.raises(figures.FigureError, match="no figure"):
        figures.single(figures.parse(LOG, "log"), "gain", "log")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path / "run.log")


# MODEL BENCH
@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """bench.simulate with ngspice replaced by a log of our own."""
    def run(text):
        def write_log(command, cwd, stdout, stderr):
            stdout.write(text)
            return subprocess.CompletedProcess(command, 0)
        monkeypatch.setattr(bench.subprocess, "run", write_log)
        env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        return bench.simulate(tmp_path, env, "block", "", ["vaz_v"], ["gated"])
    return run


def test_simulate_returns_the_figures_asked_for(fake_ngspice):
    assert fake_ngspice("vaz_v = 7.926441e-01\nvaz_v = 7.92644e-01\ngated = 1e-3\n") == {
        "vaz_v": 0.7926441, "gated": 0.001}


def test_simulate_leaves_out_an_optional_figure_and_repeats_of_others(fake_ngspice):
    # a meas inside a loop prints its name at every pass
    assert fake_ngspice("sample = 1.0\nsample = 2.0\nvaz_v = 0.79\n") == {"vaz_v": 0.79}


@pytest.mark.parametrize("text", ["gated = 1e-3\n", "vaz_v = 0.79\nvaz_v = 0.80\n", "vaz_v = 0.79\ngated = nan\n",
                                  "vaz_v = 0.79\nError: measure gated failed\n"])
def test_simulate_fails_on_a_missing_repeated_or_garbled_figure(fake_ngspice, text):
    with pytest.raises(bench.BenchError):
        fake_ngspice(text)


# RUN FOLDERS
def write_log(run, bench_name, text):
    folder = run / "spec" / bench_name / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_bench_figure_of_a_run(tmp_path):
    write_log(tmp_path, "noise", "input_uv = 2.0824e+02\ninput_uv = 208.24\ncompare_uv = 125\n")
    assert runs.bench_figure(tmp_path, "noise", "input_uv") == 208.24
    with pytest.raises(runs.RunError):
        runs.bench_figure(tmp_path, "noise", "column_uv")
    with pytest.raises(runs.RunError):
        runs.bench_figure(tmp_path, "startup", "start_us")


def test_bench_figure_of_a_garbled_log_fails(tmp_path):
    write_log(tmp_path, "noise", "input_uv = 208.24\ncompare_uv = -nan\n")
    with pytest.raises(runs.RunError, match="no number"):
        runs.bench_figure(tmp_path, "noise", "input_uv")


def test_channel_points_pair_each_trip_with_its_swing(tmp_path):
    write_log(tmp_path, "channel", "col_reset1 = 1.1\ncol_signal1 = 1.1\ntrip_error_mv = 0.1\n"
                                   "col_reset2 = 1.1\ncol_signal2 = 1.0\ntrip_error_mv = -0.2\n")
    points = plot_trip.transistor_points(tmp_path, "tt")
    assert [swing for swing, _ in points] == pytest.approx([0.0, 100.0])
    assert [error for _, error in points] == pytest.approx([0.1, -0.2])


def test_channel_points_fail_with_a_trip_missing(tmp_path):
    write_log(tmp_path, "channel", "col_reset1 = 1.1\ncol_signal1 = 1.1\ncol_reset2 = 1.1\ncol_signal2 = 1.0\n"
                                   "trip_error_mv = -0.2\n")
    with pytest.raises(runs.RunError, match="1 trip errors against 2"):
        plot_trip.transistor_points(tmp_path, "tt")
