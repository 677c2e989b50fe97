"""Behavioural model of one siecol channel: preamplifier, latch, ramp staircase and column."""

import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "timing"))
import timing  # noqa: E402

# EDGES OF THE COLUMN LOGIC
LOCK_FIRST = timing.STEP + timing.ARM  # first decision the analog lock accepts
TRANSFER = timing.AUTOZERO + timing.TRANSFER_DELAY  # falling edge of the charge transfer on the pixel
DCDS_TRANSFER = timing.RESET_END + timing.DCDS_TRANSFER_DELAY
CODE_TOP = 2 ** (timing.COUNTER_BITS - 1) - 1

# DESIGN VALUES
C_PIX_PF = 3.0
C_RAMP_PF = 3.0


@dataclass
class Parameters:
    """Fitted block figures at one corner, as the model bench writes them."""

    gain: float  # V/V, vout against g1 - g2
    tau_ns: float  # preamplifier pole with the latch as load
    a_ramp: float  # V/V, g2 against ramp
    a_pix: float  # V/V, g2 against col
    vaz_v: float
    az_offset_mv: float  # vout - vaz at the end of auto-zero
    injection_mv: float  # change of g2 - g1 as az opens
    out_high_v: float  # vout with the input far below the threshold
    recovery_mv: float  # vout above a single pole as it comes down from the high clamp
    leak_uv_per_us: float  # drift of g2 - g1 with vout high
    col_coupling: float  # V/V, jump of col per volt of ramp step
    col_tau_ns: float  # decay of that jump through the pixel's output resistance
    latch_offset_mv: float  # inp - inn at the gates where the latch flips
    latch_tau_ns: float  # lag of gate_n behind inn
    kickback_mv: float  # mean of ref - vout at the clock edges, clock running less gated
    vdd: float
    reference_mv: float  # ref - vaz once az has opened, the level the latch holds vout against
    out_supply: float  # V/V, vout against VDD with g1 and g2 held
    reference_supply: float  # V/V, ref against VDD


def from_dict(data, source):
    """Parameters from a dict of figures; a missing or non-numeric field raises ValueError."""
    values = {}
    for field in fields(Parameters):
        value = data.get(field.name) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{source}: parameter {field.name} is missing or not a number")
        values[field.name] = float(value)
    return Parameters(**values)


def load(path):
    """Reads params.json; a missing, partial or non-numeric file raises ValueError."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from error
    return from_dict(data, path)


# ATTENUATION
def attenuation(c_signal_pf, c_other_pf, c_gate_pf):
    """V/V at g2 for a step on one plate: C_signal / (C_pix + C_ramp + C_g2)."""
    return c_signal_pf / (c_signal_pf + c_other_pf + c_gate_pf)


def gate_cap_pf(a_pix, c_pix_pf=C_PIX_PF, c_ramp_pf=C_RAMP_PF):
    """C_g2 in pF, the rest of g2's capacitance, from the fitted pixel attenuation."""
    return c_pix_pf / a_pix - c_pix_pf - c_ramp_pf


def ratio_error_mv(swing_mv, a_pix, a_ramp):
    """Trip error in mV from unequal pixel and ramp attenuation at a column swing."""
    return swing_mv * (a_pix / a_ramp - 1)


# RESIDUAL OFFSET AFTER AUTO-ZERO
def released_output_mv(az_offset_mv, injection_mv, gain):
    """vout - vaz in mV once az has opened: the loop's own offset less the amplified injection."""
    return az_offset_mv - gain * injection_mv


def latch_threshold_mv(latch_offset_mv, kickback_mv):
    """ref - vout in mV, without the clock's kickback, at which the latch flips."""
    return latch_offset_mv - kickback_mv


# SUPPLY
def supply_shift_mv(p, supply_mv):
    """Trip shift in mV at the ramp for a supply step after auto-zero: what vout follows of it and ref does not."""
    return (p.out_supply - p.reference_supply) * supply_mv / p.gain / p.a_ramp


def supply_rejection_db(p):
    """20 log10 of one supply mV over the trip shift that it gives."""
    return 20 * math.log10(1 / abs(supply_shift_mv(p, 1.0)))


# COLUMN
def column_lift_mv(slope_mv_per_ns, col_coupling, col_tau_ns):
    """Steady rise of col in mV while the ramp climbs, through the pixel's output resistance."""
    return col_coupling * slope_mv_per_ns * col_tau_ns


def pixel_output_resistance_kohm(col_tau_ns, column_cap_pf):
    """r_pix in kOhm from the column's time constant and its capacitance."""
    return col_tau_ns / column_cap_pf


def sink_column_error_mv(signal_mv, pixel_rout_kohm, sink_rout_mohm):
    """Extra column drop in mV as the sink current follows the column down by the signal."""
    return signal_mv * pixel_rout_kohm / (1000 * sink_rout_mohm)


# OFFSETS AT THE RAMP
# Each is the shift of one decision, referred to the ramp. Both decisions of a digital CDS conversion
# approach the same threshold from the same side at the same slope, so all of these cancel in its code.
def loop_offset_mv(p):
    return (p.az_offset_mv - p.reference_mv) / p.gain / p.a_ramp


def injection_offset_mv(p):
    return -p.injection_mv / p.a_ramp


def latch_offset_at_ramp_mv(p):
    return p.latch_offset_mv / p.gain / p.a_ramp


def kickback_offset_mv(p):
    return -p.kickback_mv / p.gain / p.a_ramp


def recovery_offset_mv(p):
    return p.recovery_mv / p.gain / p.a_ramp


def preamp_lag_mv(p, slope_mv_per_ns):
    return slope_mv_per_ns * p.tau_ns


def latch_lag_mv(p, slope_mv_per_ns):
    return slope_mv_per_ns * p.latch_tau_ns


def static_trip_mv(p):
    """Input-referred offset in mV at the ramp: injection, loop offset, recovery, latch and kickback over the gain."""
    return (loop_offset_mv(p) + injection_offset_mv(p) + recovery_offset_mv(p) + latch_offset_at_ramp_mv(p)
            + kickback_offset_mv(p))


def lift_offset_mv(p, slope_mv_per_ns):
    return -column_lift_mv(slope_mv_per_ns, p.col_coupling, p.col_tau_ns) * p.a_pix / p.a_ramp


def decision_offset_mv(p, slope_mv_per_ns):
    """Static offset, both lags and the column's lift for one decision on a ramp of the given slope, in mV at the ramp."""
    return (static_trip_mv(p) + preamp_lag_mv(p, slope_mv_per_ns) + latch_lag_mv(p, slope_mv_per_ns)
            + lift_offset_mv(p, slope_mv_per_ns))


# DRIFT
def leak_drift_mv(leak_uv_per_us, time_ns):
    """Change of g2 - g1 in mV over a time in ns, with vout high."""
    return leak_uv_per_us * time_ns / 1e6


def drift_error_mv(p, interval_ns):
    """Code error in mV from the drift of g2 - g1 between the reset and the signal decision."""
    return -leak_drift_mv(p.leak_uv_per_us, interval_ns) / p.a_ramp


# QUANTISATION
def first_level_above(threshold_mv, step_mv):
    """Steps from the ramp's start to the first level above a threshold (mV against the auto-zero level)."""
    return math.floor((threshold_mv + timing.STEP_DOWN_MV) / step_mv) + 1


def quantisation_mv(reset_threshold_mv, signal_threshold_mv, step_mv):
    """Code error in mV from the staircase alone, within one step either way."""
    steps = first_level_above(signal_threshold_mv, step_mv) - first_level_above(reset_threshold_mv, step_mv)
    return steps * step_mv - (signal_threshold_mv - reset_threshold_mv)


# STAIRCASE AND CLOCK
def falling_ns(edge):
    """Mid-edge time in ns of falling edge N(edge) after the one that sampled start."""
    return timing.PERIOD_NS * edge


def rising_ns(edge):
    """Rising edge R(edge), half a period after N(edge), where the latch decides."""
    return falling_ns(edge) + timing.PERIOD_NS / 2


def ramp_level_mv(edge, step_mv, first=timing.STEP):
    """Ramp in mV against its auto-zero level, once the step at N(edge) has settled, for a ramp stepping at N(first)."""
    if edge < first:
        return 0.0
    return -timing.STEP_DOWN_MV + (edge - first) * step_mv


def dcds_ramp_level_mv(edge, step_mv):
    """Ramp of a digital CDS conversion: reset ramp, its return to the auto-zero level, signal ramp."""
    if edge >= timing.SIGNAL_STEP:
        return ramp_level_mv(edge, step_mv, timing.SIGNAL_STEP)
    if edge >= timing.RESET_END:
        return 0.0
    return ramp_level_mv(edge, step_mv, timing.RESET_STEP)


def ideal_edge(swing_mv, step_mv):
    """First falling edge whose ramp level reaches the column swing."""
    return timing.STEP + math.ceil((swing_mv + timing.STEP_DOWN_MV) / step_mv - 1e-9)


def settle(state, target, dt_ns, tau_ns):
    """Exact step of a first-order lag over dt with a constant target."""
    return target + (state - target) * math.exp(-dt_ns / tau_ns)


# TIME DOMAIN
def decisions(p, ramp_mv, pixel_mv, first_edge, last_edge, dt_ns=0.05, supply_mv=None):
    """Yields (edge, ramp level in mV, crossed) at each rising edge R(first_edge) to R(last_edge).

    az opens at N(first_edge). ramp_mv(edge) is the ramp after the step at N(edge) and pixel_mv(edge) the
    pixel's drop below its level at auto-zero, both against the auto-zero level. supply_mv(edge) is the
    supply's change since auto-zero, settled by the decision of that edge.
    """
    vout_released = p.vaz_v + (released_output_mv(p.az_offset_mv, p.injection_mv, p.gain) + p.recovery_mv) / 1000
    reference_released = p.vaz_v + p.reference_mv / 1000
    threshold = latch_threshold_mv(p.latch_offset_mv, p.kickback_mv) / 1000

    vout, gate, col = vout_released, vout_released, 0.0
    ramp_before = 0.0
    start = falling_ns(first_edge)
    time = start
    for edge in range(first_edge, last_edge + 1):
        # ramp step, half way through its 1 ns edge
        ramp = ramp_mv(edge) / 1000
        col += p.col_coupling * (ramp - ramp_before)
        ramp_before = ramp
        swing = pixel_mv(edge) / 1000
        supply = 0.0 if supply_mv is None else supply_mv(edge) / 1000
        vout_quiet = vout_released + p.out_supply * supply
        reference = reference_released + p.reference_supply * supply

        # falling edge to rising edge, then on to the next falling edge
        for end, decide in ((rising_ns(edge), True), (falling_ns(edge + 1) + timing.RAMP_EDGE_NS / 2, False)):
            while time < end - 1e-9:
                dt = min(dt_ns, end - time)
                time += dt
                col = col * math.exp(-dt / p.col_tau_ns)
                drift = leak_drift_mv(p.leak_uv_per_us, time - start) / 1000
                difference = p.a_ramp * ramp - p.a_pix * swing + p.a_pix * col + drift
                target = min(max(vout_quiet - p.gain * difference, 0.0), p.out_high_v)
                vout = settle(vout, target, dt, p.tau_ns)
                gate = settle(gate, vout, dt, p.latch_tau_ns)
            if decide:
                yield edge, ramp * 1000, reference - gate > threshold


# ANALOG CDS
def convert(p, swing_mv, step_mv, dt_ns=0.05, last_edge=None, supply_mv=0.0):
    """One analog CDS conversion in the time domain, from the opening of az to the locked decision.

    supply_mv is a supply step that has settled when az opens. Returns (trip error in mV, decided edge),
    or (None, None) with no lock before last_edge.
    """
    if last_edge is None:
        last_edge = min(ideal_edge(swing_mv, step_mv) + 200, timing.LAST - 1)
    crossed_last = False
    for edge, ramp, crossed in decisions(p, lambda edge: ramp_level_mv(edge, step_mv),
                                         lambda edge: swing_mv if edge >= TRANSFER else 0.0,
                                         timing.AUTOZERO, last_edge, dt_ns, lambda edge: supply_mv):
        if edge >= LOCK_FIRST and crossed and not crossed_last:
            return ramp - swing_mv, edge
        crossed_last = crossed
    return None, None


def threshold_mv(p, swing_mv, step_mv, iterations=8, supply_mv=0.0):
    """Ramp excess over the swing in mV at which the model decides, found between the steps by shifting the swing."""
    error, edge = convert(p, swing_mv, step_mv, supply_mv=supply_mv)
    if edge is None:
        raise ValueError(f"the model locked no decision at a swing of {swing_mv} mV")
    low, high = 0.0, step_mv
    if convert(p, swing_mv + high, step_mv, supply_mv=supply_mv)[1] == edge:
        raise ValueError("the decision did not move with a swing one step larger")
    for _ in range(iterations):
        middle = (low + high) / 2
        if convert(p, swing_mv + middle, step_mv, supply_mv=supply_mv)[1] == edge:
            low = middle
        else:
            high = middle
    return error - (low + high) / 2


# DIGITAL CDS
@dataclass
class DigitalConversion:
    code: int  # signal ramp steps less reset ramp steps, as the counter holds it
    reset_edge: int | None  # decision that locked the reset ramp
    signal_edge: int | None
    reset_miss: bool
    over_range: bool
    code_error_mv: float | None  # code x step less the column swing, with neither flag set


def convert_digital(p, swing_mv, step_mv, dt_ns=0.05, reset_mv=0.0, supply_mv=0.0):
    """One digital CDS conversion in the time domain: reset ramp, return, transfer, signal ramp.

    swing_mv is the column's drop at the transfer, and reset_mv a drop of the column between auto-zero and
    the reset ramp (zero in normal operation), both against the level sampled at auto-zero. supply_mv is
    a supply step between the two ramps, settled from the ramp's return.
    """
    windows = [(timing.RESET_STEP, timing.RESET_END - 1), (timing.SIGNAL_STEP, timing.DCDS_LAST - 1)]
    locks = [None, None]
    crossed_last = resting = False
    steps = decisions(p, lambda edge: dcds_ramp_level_mv(edge, step_mv),
                      lambda edge: reset_mv + swing_mv if edge >= DCDS_TRANSFER else reset_mv,
                      timing.DCDS_AUTOZERO, timing.DCDS_LAST - 1, dt_ns,
                      lambda edge: supply_mv if edge >= timing.RESET_END else 0.0)
    for edge, _, crossed in steps:
        # The latch rests from the edge after a lock to the ramp's return, and dec holds its last decision.
        if edge == timing.RESET_END:
            resting = False
        if resting:
            crossed = crossed_last
        window = 0 if edge < timing.RESET_END else 1
        first, last = windows[window]
        if first + timing.ARM <= edge <= last and locks[window] is None and crossed and not crossed_last:
            locks[window] = edge
            resting = True
            if window == 1:
                break
        crossed_last = crossed

    down = timing.RESET_CYCLES if locks[0] is None else locks[0] - timing.RESET_STEP
    up = timing.SIGNAL_CYCLES if locks[1] is None else locks[1] - timing.SIGNAL_STEP
    reset_miss = locks[0] is None
    over_range = locks[1] is None or up - down > CODE_TOP
    code = CODE_TOP if reset_miss or over_range else up - down
    error = None if reset_miss or over_range else code * step_mv - swing_mv
    return DigitalConversion(code, locks[0], locks[1], reset_miss, over_range, error)


def dcds_thresholds_mv(p, swing_mv, step_mv, iterations=8):
    """Ramp levels in mV against the auto-zero level at which the reset and the signal decision fall.

    Each is found between the steps, by lowering the column before the reset ramp, or after the transfer.
    """
    result = convert_digital(p, swing_mv, step_mv)
    if result.code_error_mv is None:
        raise ValueError(f"the model's digital conversion of {swing_mv} mV did not lock both ramps")

    def between(level, shifted, edge_of):
        low, high = 0.0, step_mv
        if edge_of(shifted(high)) == edge_of(result):
            raise ValueError("the decision did not move with a column one step lower")
        for _ in range(iterations):
            middle = (low + high) / 2
            if edge_of(shifted(middle)) == edge_of(result):
                low = middle
            else:
                high = middle
        return level - (low + high) / 2

    reset = between(dcds_ramp_level_mv(result.reset_edge, step_mv),
                    lambda shift: convert_digital(p, swing_mv - shift, step_mv, reset_mv=shift),
                    lambda conversion: conversion.reset_edge)
    signal = between(dcds_ramp_level_mv(result.signal_edge, step_mv),
                     lambda shift: convert_digital(p, swing_mv + shift, step_mv),
                     lambda conversion: conversion.signal_edge)
    return reset, signal


def dcds_terms(p, swing_mv, step_mv):
    """Code error of a digital CDS conversion and the parts of it that stay, in mV.

    The decision offset (decision_offset_mv) is the same at both decisions and is not among them. The sink's
    part is in the column swing itself. rest is what the three terms leave of the code error.
    """
    result = convert_digital(p, swing_mv, step_mv)
    reset, signal = dcds_thresholds_mv(p, swing_mv, step_mv)
    terms = {
        "gain_error_mv": ratio_error_mv(swing_mv, p.a_pix, p.a_ramp),
        "drift_error_mv": drift_error_mv(p, rising_ns(result.signal_edge) - rising_ns(result.reset_edge)),
        "quantisation_mv": quantisation_mv(reset, signal, step_mv),
    }
    terms["rest_mv"] = result.code_error_mv - sum(terms.values())
    return result.code_error_mv, terms


# NOISE
def compare_noise_uv(white_nv_per_rthz, tau_ns, attenuation_v_per_v):
    """Input-referred noise of one decision in uV: a white density through the single pole, over the attenuation."""
    bandwidth_hz = 1 / (4 * tau_ns * 1e-9)
    return white_nv_per_rthz * 1e-3 * math.sqrt(bandwidth_hz) / attenuation_v_per_v


def total_noise_uv(*terms_uv):
    """Uncorrelated terms added in power, in uV."""
    return math.sqrt(sum(term * term for term in terms_uv))


def decision_correlation(tau_ns, period_ns=timing.PERIOD_NS):
    """Correlation of the compare noise between two decisions one clock apart."""
    return math.exp(-period_ns / tau_ns)
