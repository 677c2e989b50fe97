import dataclasses
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "timing"))

import channel  # noqa: E402
import timing  # noqa: E402
from test_model import IDEAL  # noqa: E402

STEP_MV = timing.STEP_MV

# The ideal amplifier with its latch 5 mV off, which is 0.1 mV at the ramp (gain 100, attenuation 0.5), so
# that every threshold lies between two ramp levels.
OFFSET = dataclasses.replace(IDEAL, latch_offset_mv=5.0)

# Fitted by the model bench at tt (extracted core, latch schematic) while the latch still compared vout
# with vaz, so reference_mv is zero and the supply terms are those of vout and vaz in that channel.
TT = channel.Parameters(
    gain=56.0894, tau_ns=25.3741, a_ramp=0.494932, a_pix=0.494849, vaz_v=0.792644, az_offset_mv=-0.3819,
    injection_mv=0.107474, out_high_v=1.330632, recovery_mv=5.51218, leak_uv_per_us=2.14231,
    col_coupling=0.431178, col_tau_ns=88.7767, latch_offset_mv=0.942383, latch_tau_ns=5.8722,
    kickback_mv=-0.315287, vdd=1.8, reference_mv=0.0, out_supply=1.07757, reference_supply=0.0479)


def digital(p, swing_mv, **options):
    return channel.convert_digital(p, swing_mv, STEP_MV, **options)


# STAIRCASE
def test_dcds_ramp_levels():
    assert channel.dcds_ramp_level_mv(timing.RESET_STEP - 1, STEP_MV) == 0.0
    assert channel.dcds_ramp_level_mv(timing.RESET_STEP, STEP_MV) == -timing.STEP_DOWN_MV
    assert channel.dcds_ramp_level_mv(timing.RESET_END - 1, STEP_MV) == pytest.approx(
        -timing.STEP_DOWN_MV + (timing.RESET_CYCLES - 1) * STEP_MV)
    assert channel.dcds_ramp_level_mv(timing.RESET_END, STEP_MV) == 0.0
    assert channel.dcds_ramp_level_mv(timing.SIGNAL_STEP + 4, STEP_MV) == pytest.approx(-15.0)


# CONVERSION
def test_ideal_digital_conversion():
    # reset decision on the first level above 0.1 mV (0.25 mV), signal decision on the first above 10.1 mV
    result = digital(OFFSET, 10.0)
    assert result.reset_edge == timing.RESET_STEP + 65
    assert result.signal_edge == timing.SIGNAL_STEP + 105
    assert result.code == 40
    assert result.code_error_mv == pytest.approx(0.0, abs=1e-9)
    assert not result.reset_miss and not result.over_range


@pytest.mark.parametrize("offsets", [
    {"latch_offset_mv": 155.0},  # 3.1 mV at the ramp
    {"latch_offset_mv": -95.0},  # -1.9 mV
    {"az_offset_mv": -20.0},  # -0.4 mV more
    {"injection_mv": -1.3},  # 2.6 mV more
    {"kickback_mv": -10.0, "recovery_mv": 5.0},
    {"tau_ns": 25.0, "latch_tau_ns": 6.0, "col_coupling": 0.3},
])
def test_offsets_cancel_in_the_code(offsets):
    p = dataclasses.replace(OFFSET, **offsets)
    assert digital(p, 10.0).code_error_mv == pytest.approx(0.0, abs=1e-9)


def test_supply_step_between_the_ramps_stays_in_the_code():
    # 10 mV that ref does not follow is 0.2 mV at the ramp, close to one step at a latch offset of 0.1 mV
    p = dataclasses.replace(OFFSET, reference_supply=0.0, latch_offset_mv=2.5)
    quiet = digital(p, 10.0)
    stepped = digital(p, 10.0, supply_mv=10.0)
    assert stepped.reset_edge == quiet.reset_edge
    assert stepped.code - quiet.code == 1
    assert channel.supply_shift_mv(p, 10.0) == pytest.approx(0.2)


def test_supply_step_that_the_reference_follows_cancels():
    assert digital(OFFSET, 10.0, supply_mv=10.0) == digital(OFFSET, 10.0)


def test_the_same_offset_stays_in_the_analog_trip():
    p = dataclasses.replace(OFFSET, latch_offset_mv=155.0)
    analog, _ = channel.convert(p, 10.0, STEP_MV)
    assert analog == pytest.approx(3.25, abs=1e-9)
    assert digital(p, 10.0).code_error_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("drift_mv", [0.5, -0.5])
def test_drift_between_the_decisions_shows_whole(drift_mv):
    # The leak is set from the interval between the two decisions, which itself moves with the drift.
    interval = (timing.SIGNAL_STEP - timing.RESET_STEP + 40) * timing.PERIOD_NS
    for _ in range(5):
        p = dataclasses.replace(OFFSET, leak_uv_per_us=-drift_mv * OFFSET.a_ramp * 1e6 / interval)
        result = digital(p, 10.0)
        found = channel.rising_ns(result.signal_edge) - channel.rising_ns(result.reset_edge)
        if found == interval:
            break
        interval = found
    assert channel.drift_error_mv(p, interval) == pytest.approx(drift_mv)
    assert result.code_error_mv == pytest.approx(drift_mv, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_gain_error_is_the_swing_times_the_ratio_error(ratio):
    p = dataclasses.replace(OFFSET, a_pix=OFFSET.a_ramp * ratio)
    expected = 100.0 * (ratio - 1)
    assert channel.ratio_error_mv(100.0, p.a_pix, p.a_ramp) == pytest.approx(expected)
    assert digital(p, 100.0).code_error_mv == pytest.approx(expected, abs=1e-9)


def test_code_error_within_one_step():
    generator = random.Random(3)
    for _ in range(12):
        p = dataclasses.replace(IDEAL, latch_offset_mv=generator.uniform(-100.0, 100.0))
        swing = generator.uniform(0.0, 30.0)
        result = digital(p, swing)
        assert abs(result.code_error_mv) < STEP_MV


# QUANTISATION
def test_quantisation_known_values():
    assert channel.quantisation_mv(0.1, 10.1, STEP_MV) == pytest.approx(0.0)
    assert channel.quantisation_mv(0.1, 10.2, STEP_MV) == pytest.approx(-0.1)
    assert channel.quantisation_mv(0.2, 10.1, STEP_MV) == pytest.approx(0.1)


def test_quantisation_bound():
    generator = random.Random(5)
    for _ in range(1000):
        reset = generator.uniform(-10.0, 10.0)
        signal = reset + generator.uniform(0.0, 200.0)
        assert abs(channel.quantisation_mv(reset, signal, STEP_MV)) < STEP_MV


def test_terms_add_up_to_the_code_error():
    p = dataclasses.replace(OFFSET, a_pix=OFFSET.a_ramp * 1.01)
    error, terms = channel.dcds_terms(p, 20.3, STEP_MV)
    assert terms["gain_error_mv"] == pytest.approx(0.203)
    assert terms["drift_error_mv"] == 0.0
    assert abs(terms["quantisation_mv"]) < STEP_MV
    assert abs(terms["rest_mv"]) < 0.01
    assert error == pytest.approx(sum(terms.values()))


def test_decision_offset_matches_the_time_domain_threshold():
    reset, signal = channel.dcds_thresholds_mv(TT, 0.0, STEP_MV)
    expected = channel.decision_offset_mv(TT, STEP_MV / timing.PERIOD_NS)
    assert reset == pytest.approx(expected, abs=0.03)
    hold_ns = (timing.SIGNAL_STEP - timing.RESET_STEP) * timing.PERIOD_NS
    assert signal - reset == pytest.approx(channel.drift_error_mv(TT, hold_ns), abs=0.01)


def test_offset_terms_add_up_to_the_static_trip():
    p = dataclasses.replace(IDEAL, gain=50.0, az_offset_mv=-1.0, injection_mv=0.1, recovery_mv=5.5,
                            latch_offset_mv=1.0, kickback_mv=-0.3)
    parts = [channel.loop_offset_mv(p), channel.injection_offset_mv(p), channel.recovery_offset_mv(p),
             channel.latch_offset_at_ramp_mv(p), channel.kickback_offset_mv(p)]
    assert parts == pytest.approx([-0.04, -0.2, 0.22, 0.04, 0.012])
    assert channel.decision_offset_mv(p, 0.0125) == pytest.approx(0.032 + 0.0125 * (p.tau_ns + p.latch_tau_ns))


# FLAGS
def test_reset_miss_when_the_threshold_is_above_the_reset_ramp():
    # 20 mV at the ramp, past the reset ramp's last level of 15.75 mV
    result = digital(dataclasses.replace(IDEAL, gain=10.0, latch_offset_mv=100.0), 10.0)
    assert result.reset_miss
    assert result.code == channel.CODE_TOP
    assert result.code_error_mv is None


def test_over_range_when_the_signal_ramp_never_crosses():
    result = digital(OFFSET, 600.0, dt_ns=0.5)
    assert result.over_range and not result.reset_miss
    assert result.reset_edge == timing.RESET_STEP + 65
    assert result.code == channel.CODE_TOP
    assert result.code_error_mv is None


def test_code_saturates_at_the_top():
    # A reset decision 3 steps after the step leaves room for more than 2047 signal steps.
    p = dataclasses.replace(IDEAL, gain=10.0, latch_offset_mv=-77.0)
    result = digital(p, 520.0, dt_ns=0.5)
    assert result.reset_edge == timing.RESET_STEP + 3
    assert result.code == 2 ** (timing.COUNTER_BITS - 1) - 1
    assert result.over_range
