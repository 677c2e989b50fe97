import dataclasses
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "timing"))

import channel  # noqa: E402
import timing  # noqa: E402

# An amplifier with no offset, no column coupling and lags far below a clock, so that the trip falls on
# the first ramp step above the column swing.
IDEAL = channel.Parameters(
    gain=100.0, tau_ns=0.01, a_ramp=0.5, a_pix=0.5, vaz_v=0.8, az_offset_mv=0.0, injection_mv=0.0,
    out_high_v=1.5, recovery_mv=0.0, leak_uv_per_us=0.0, col_coupling=0.0, col_tau_ns=90.0,
    latch_offset_mv=0.0, latch_tau_ns=0.01, kickback_mv=0.0, vdd=1.8, reference_mv=0.0, out_supply=1.0,
    reference_supply=1.0)


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# PARAMETER FILE
def test_load_reads_every_field(tmp_path):
    path = write(tmp_path, dataclasses.asdict(IDEAL) | {"extra_figure": 3.0})
    assert channel.load(path) == IDEAL


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.load(tmp_path / "params.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.load(write(tmp_path, '{"gain": 56.1, "tau_ns": '))


@pytest.mark.parametrize("bad", [None, "56", True, float("nan")])
def test_field_that_is_not_a_number_fails(tmp_path, bad):
    data = dataclasses.asdict(IDEAL)
    data["gain"] = bad
    with pytest.raises(ValueError):
        channel.load(write(tmp_path, data))


def test_missing_field_fails(tmp_path):
    data = dataclasses.asdict(IDEAL)
    del data["kickback_mv"]
    with pytest.raises(ValueError):
        channel.load(write(tmp_path, data))


# STATIC TERMS
def test_attenuation():
    assert channel.attenuation(3.0, 3.0, 0.4) == pytest.approx(3.0 / 6.4)
    assert channel.gate_cap_pf(3.0 / 6.4) == pytest.approx(0.4)


def test_ratio_error_sign():
    # a pixel path 1 % stronger than the ramp's makes a 100 mV swing trip 1 mV late
    assert channel.ratio_error_mv(100.0, 0.505, 0.5) == pytest.approx(1.0)


def test_released_output():
    assert channel.released_output_mv(-0.4, 0.1, 56.0) == pytest.approx(-6.0)


def test_latch_threshold():
    assert channel.latch_threshold_mv(1.0, -0.3) == pytest.approx(1.3)


def test_static_trip():
    p = dataclasses.replace(IDEAL, gain=50.0, az_offset_mv=-1.0, injection_mv=0.1, recovery_mv=5.5,
                            latch_offset_mv=1.0, kickback_mv=-0.3)
    # (1.3 - 6.0 + 5.5) / 50 / 0.5
    assert channel.static_trip_mv(p) == pytest.approx(0.032)


def test_reference_level_takes_the_loop_offset_out():
    # ref holds vout's own level at the end of auto-zero, so the loop's offset no longer reaches the trip
    p = dataclasses.replace(IDEAL, gain=50.0, az_offset_mv=-1.0, reference_mv=-1.0)
    assert channel.loop_offset_mv(p) == pytest.approx(0.0)
    assert channel.loop_offset_mv(dataclasses.replace(p, reference_mv=0.0)) == pytest.approx(-0.04)


# SUPPLY
def test_supply_shift():
    # vout follows 1.08 of the step and ref 0.98: 0.1 x 10 mV / 50 / 0.5 = 0.04 mV
    p = dataclasses.replace(IDEAL, gain=50.0, out_supply=1.08, reference_supply=0.98)
    assert channel.supply_shift_mv(p, 10.0) == pytest.approx(0.04)
    assert channel.supply_rejection_db(p) == pytest.approx(20 * math.log10(250.0))


def test_supply_step_moves_the_trip_by_the_equation():
    # a reference that follows nothing of the supply: 10 mV x 1 / 100 / 0.5 = 0.2 mV
    p = dataclasses.replace(IDEAL, latch_offset_mv=15.0, reference_supply=0.0)
    quiet = channel.threshold_mv(p, 10.1, 0.25, iterations=12)
    stepped = channel.threshold_mv(p, 10.1, 0.25, iterations=12, supply_mv=10.0)
    assert stepped - quiet == pytest.approx(channel.supply_shift_mv(p, 10.0), abs=2e-4)


def test_supply_that_the_reference_follows_leaves_the_trip():
    quiet = channel.convert(IDEAL, 10.1, 0.25)
    assert channel.convert(IDEAL, 10.1, 0.25, supply_mv=10.0) == quiet


def test_column_terms():
    assert channel.column_lift_mv(0.0125, 0.4, 90.0) == pytest.approx(0.45)
    assert channel.pixel_output_resistance_kohm(90.0, 3.0) == pytest.approx(30.0)
    assert channel.sink_column_error_mv(200.0, 30.0, 600.0) == pytest.approx(0.01)


def test_leak_drift():
    assert channel.leak_drift_mv(2.0, 10000.0) == pytest.approx(0.02)


# STAIRCASE
def test_ramp_levels():
    assert channel.ramp_level_mv(timing.STEP - 1, 0.25) == 0.0
    assert channel.ramp_level_mv(timing.STEP, 0.25) == -16.0
    assert channel.ramp_level_mv(timing.STEP + 4, 0.25) == pytest.approx(-15.0)
    assert channel.ideal_edge(10.0, 0.25) == timing.STEP + 104


def test_settle():
    assert channel.settle(0.0, 1.0, 25.0, 25.0) == pytest.approx(1 - math.exp(-1))


# CONVERSION
def test_ideal_conversion_trips_on_the_first_step_above_the_swing():
    error, edge = channel.convert(IDEAL, 10.1, 0.25)
    assert error == pytest.approx(0.15, abs=1e-9)
    assert edge == timing.STEP + 105


def test_latch_offset_delays_the_trip():
    # 15 mV at the pins is 0.3 mV at the ramp with a gain of 100 and an attenuation of 0.5
    p = dataclasses.replace(IDEAL, latch_offset_mv=15.0)
    error, _ = channel.convert(p, 10.1, 0.25)
    assert error == pytest.approx(0.4, abs=1e-9)


def test_column_lift_advances_the_trip():
    # 0.4 x 0.0125 mV/ns x 90 ns = 0.45 mV of lift, so the step at 9.75 mV already trips
    p = dataclasses.replace(IDEAL, col_coupling=0.4)
    error, _ = channel.convert(p, 10.1, 0.25)
    assert error == pytest.approx(-0.35, abs=1e-9)


def test_preamplifier_lag_delays_the_trip():
    # a 25 ns pole lags a 0.0125 mV/ns ramp by about 0.3 mV
    fast, _ = channel.convert(IDEAL, 10.1, 0.25)
    slow, _ = channel.convert(dataclasses.replace(IDEAL, tau_ns=25.0), 10.1, 0.25)
    assert 0.2 < slow - fast < 0.55


def test_no_lock_when_the_ramp_never_reaches_the_swing():
    assert channel.convert(IDEAL, 10.1, 0.25, last_edge=timing.STEP + 100) == (None, None)


def test_pixel_already_crossed_at_the_lock_does_not_trip():
    # a swing below the ramp's first levels is crossed before the lock arms, so no rising decision is seen
    assert channel.convert(IDEAL, -17.0, 0.25, last_edge=timing.STEP + 50) == (None, None)


def test_threshold_between_steps():
    p = dataclasses.replace(IDEAL, latch_offset_mv=15.0)
    assert channel.threshold_mv(p, 10.1, 0.25) == pytest.approx(0.3, abs=0.002)


# NOISE
def test_compare_noise():
    # 20 nV/rtHz over 1/(4 x 25 ns) = 10 MHz is 63.2 uV, at an attenuation of 0.5
    assert channel.compare_noise_uv(20.0, 25.0, 0.5) == pytest.approx(126.49, rel=1e-3)


def test_total_noise():
    assert channel.total_noise_uv(3.0, 4.0) == pytest.approx(5.0)


def test_decision_correlation():
    assert channel.decision_correlation(20.0) == pytest.approx(math.exp(-1))
