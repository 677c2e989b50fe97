import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
from test_model_dcds import TT  # noqa: E402


def preamp_figures(gain=50.0, col_coupling=0.4, col_tau_ns=90.0, leak_v_per_us=2e-6):
    """Figures that a preamplifier run with known parameters would print."""
    jump = col_coupling * -0.020
    return {
        "vaz_v": 0.8, "vout_az": 0.7996, "diff_az": -0.4e-3, "vout_released": 0.794, "ref_released": 0.7995,
        "diff_released": -0.3e-3,
        "diff_a": -0.1e-3, "diff_b": -0.5e-3, "out_a": 0.79, "out_b": 0.79 + gain * 0.4e-3,
        "crossing": 726.4e-9,
        "col_before": 0.9, "col_early": 0.9 + jump * math.exp(-10 / col_tau_ns),
        "col_late": 0.9 + jump * math.exp(-60 / col_tau_ns),
        "diff_low": -10e-3, "diff_hold": -10e-3 + 1.3 * leak_v_per_us, "out_high": 1.33,
    }


def test_preamp_fit_recovers_known_parameters():
    fitted = bench.fit_preamp(preamp_figures())
    assert fitted["gain"] == pytest.approx(50.0)
    assert fitted["tau_ns"] == pytest.approx(25.4)
    assert fitted["col_coupling"] == pytest.approx(0.4)
    assert fitted["col_tau_ns"] == pytest.approx(90.0)
    assert fitted["leak_uv_per_us"] == pytest.approx(2.0)
    assert fitted["injection_mv"] == pytest.approx(0.1)
    assert fitted["az_offset_mv"] == pytest.approx(-0.4)
    assert fitted["reference_mv"] == pytest.approx(-0.5)


def test_supply_fit():
    fitted = bench.fit_supply({"out_quiet": 0.79, "out_stepped": 0.80340, "ref_quiet": 0.7995, "ref_stepped": 0.80904})
    assert fitted["out_supply"] == pytest.approx(1.34)
    assert fitted["reference_supply"] == pytest.approx(0.954)


def test_preamp_fit_refuses_a_column_that_does_not_decay():
    figures = preamp_figures()
    figures["col_late"] = figures["col_before"] + 2 * (figures["col_early"] - figures["col_before"])
    with pytest.raises(bench.BenchError):
        bench.fit_preamp(figures)


def test_divider_fit_removes_the_column_drift():
    # a_ramp 0.49 and a_pix 0.50; the ramp step also leaves col 0.2 mV lower
    figures = {
        "g2_ramp_before": 0.8, "col_ramp_before": 0.9, "col_ramp_after": 0.8998,
        "g2_ramp_after": 0.8 + 0.49 * -0.010 + 0.50 * -0.0002,
        "col_pixel_after": 0.8998 - 0.011,
    }
    figures["g2_pixel_after"] = figures["g2_ramp_after"] + 0.50 * -0.011
    fitted = bench.fit_divider(figures)
    assert fitted["a_ramp"] == pytest.approx(0.49)
    assert fitted["a_pix"] == pytest.approx(0.50)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_conversion_includes_write_out_the_root(tmp_path):
    includes = bench.conversion_includes(tmp_path)
    wrapper = (tmp_path / "column.inc").read_text()
    assert "$ROOT" not in wrapper
    assert str(ROOT / "build" / "column.vvp") in wrapper
    assert includes == ["channel_top.spice", str(ROOT / "benches" / "pixel.inc"), "column.inc"]
    assert ".include" not in (tmp_path / "channel_top.spice").read_text().lower()


# DIGITAL CDS CONVERSION
def digital_figures(monkeypatch, tmp_path, conversion):
    """What bench.digital prints for a transistor conversion that printed the given figures."""
    monkeypatch.setattr(bench, "simulate", lambda folder, env, name, body, expect, optional=(): conversion)
    return bench.digital(tmp_path, {}, {"pixel_rout_kohm": 29.3, "rout_mohm": 580.0}, TT)


def test_digital_agreement(monkeypatch, tmp_path):
    shown = digital_figures(monkeypatch, tmp_path, {
        "col_reset": 1.2, "col_signal": 1.2 - 0.0111843, "errors": 0, "code": 45, "code_error_mv": 0.0657})
    assert shown["model_code"] == 45
    assert shown["swing_mv"] == pytest.approx(11.1843)
    assert shown["sink_error_mv"] == pytest.approx(11.1843 * 29.3 / 580e3)
    assert shown["dcds_agreement_mv"] == pytest.approx(abs(shown["model_code_error_mv"] - 0.0657))
    assert shown["model_code_error_mv"] == pytest.approx(sum(
        shown[name] for name in ("gain_error_mv", "drift_error_mv", "quantisation_mv", "rest_mv")))


def test_no_digital_agreement_from_a_failed_conversion(monkeypatch, tmp_path):
    shown = digital_figures(monkeypatch, tmp_path, {"col_reset": 1.2, "col_signal": 1.19, "errors": 1, "code": 45})
    assert "dcds_agreement_mv" not in shown
    assert shown["transistor_code"] == 45
