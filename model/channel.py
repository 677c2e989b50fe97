"""Behavioural model of one siecol channel: preamplifier, latch, ramp staircase and column."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

# TIMING OF SEQ AND THE RAMP
PERIOD_NS = 20.0
AUTOZERO = 64  # falling edge that opens auto-zero, counted from the edge that sampled start
STEP = 128  # falling edge of the ramp step
LOCK_FIRST = STEP + 2  # first rising edge whose decision may lock
TRANSFER = AUTOZERO + 5  # falling edge of the charge transfer on the pixel
STEP_DOWN_MV = 16.0
RAMP_EDGE_NS = 1.0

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
    kickback_mv: float  # mean of vaz - vout at the clock edges, clock running less gated
    vdd: float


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
    """vaz - vout in mV, without the clock's kickback, at which the latch flips."""
    return latch_offset_mv - kickback_mv


def static_trip_mv(p):
    """Input-referred offset in mV at the ramp: injection, loop offset, recovery, latch and kickback over the gain."""
    threshold = latch_threshold_mv(p.latch_offset_mv, p.kickback_mv)
    released = released_output_mv(p.az_offset_mv, p.injection_mv, p.gain)
    return (threshold + released + p.recovery_mv) / p.gain / p.a_ramp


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


# DRIFT
def leak_drift_mv(leak_uv_per_us, time_ns):
    """Change of g2 - g1 in mV over a time in ns, with vout high."""
    return leak_uv_per_us * time_ns / 1e6


# STAIRCASE AND CLOCK
def falling_ns(edge):
    """Mid-edge time in ns of falling edge N(edge) after the one that sampled start."""
    return PERIOD_NS * edge


def rising_ns(edge):
    """Rising edge R(edge), half a period after N(edge), where the latch decides."""
    return falling_ns(edge) + PERIOD_NS / 2


def ramp_level_mv(edge, step_mv):
    """Ramp in mV against its auto-zero level, once the step at N(edge) has settled."""
    if edge < STEP:
        return 0.0
    return -STEP_DOWN_MV + (edge - STEP) * step_mv


def ideal_edge(swing_mv, step_mv):
    """First falling edge whose ramp level reaches the column swing."""
    return STEP + math.ceil((swing_mv + STEP_DOWN_MV) / step_mv - 1e-9)


def settle(state, target, dt_ns, tau_ns):
    """Exact step of a first-order lag over dt with a constant target."""
    return target + (state - target) * math.exp(-dt_ns / tau_ns)


# CONVERSION
def convert(p, swing_mv, step_mv, dt_ns=0.05, last_edge=None):
    """One conversion in the time domain, from the opening of az to the locked decision.

    Returns (trip error in mV, decided edge), or (None, None) with no lock before last_edge.
    """
    if last_edge is None:
        last_edge = ideal_edge(swing_mv, step_mv) + 200
    vout_released = p.vaz_v + (released_output_mv(p.az_offset_mv, p.injection_mv, p.gain) + p.recovery_mv) / 1000
    threshold = latch_threshold_mv(p.latch_offset_mv, p.kickback_mv) / 1000

    vout, gate, col = vout_released, vout_released, 0.0
    ramp_before = 0.0
    crossed_last = False
    time = falling_ns(AUTOZERO)
    for edge in range(AUTOZERO, last_edge + 1):
        # ramp step, half way through its 1 ns edge
        ramp = ramp_level_mv(edge, step_mv) / 1000
        col += p.col_coupling * (ramp - ramp_before)
        ramp_before = ramp
        swing = swing_mv / 1000 if edge >= TRANSFER else 0.0

        # falling edge to rising edge, then on to the next falling edge
        for end, decide in ((rising_ns(edge), True), (falling_ns(edge + 1) + RAMP_EDGE_NS / 2, False)):
            while time < end - 1e-9:
                dt = min(dt_ns, end - time)
                time += dt
                col = col * math.exp(-dt / p.col_tau_ns)
                drift = leak_drift_mv(p.leak_uv_per_us, time - falling_ns(AUTOZERO)) / 1000
                difference = p.a_ramp * ramp - p.a_pix * swing + p.a_pix * col + drift
                target = min(max(vout_released - p.gain * difference, 0.0), p.out_high_v)
                vout = settle(vout, target, dt, p.tau_ns)
                gate = settle(gate, vout, dt, p.latch_tau_ns)
            if decide:
                crossed = p.vaz_v - gate > threshold
                if edge >= LOCK_FIRST and crossed and not crossed_last:
                    return ramp * 1000 - swing_mv, edge
                crossed_last = crossed
    return None, None


def threshold_mv(p, swing_mv, step_mv, iterations=8):
    """Ramp excess over the swing in mV at which the model decides, found between the steps by shifting the swing."""
    error, edge = convert(p, swing_mv, step_mv)
    if edge is None:
        raise ValueError(f"the model locked no decision at a swing of {swing_mv} mV")
    low, high = 0.0, step_mv
    if convert(p, swing_mv + high, step_mv)[1] == edge:
        raise ValueError("the decision did not move with a swing one step larger")
    for _ in range(iterations):
        middle = (low + high) / 2
        if convert(p, swing_mv + middle, step_mv)[1] == edge:
            low = middle
        else:
            high = middle
    return error - (low + high) / 2


# NOISE
def compare_noise_uv(white_nv_per_rthz, tau_ns, attenuation_v_per_v):
    """Input-referred noise of one decision in uV: a white density through the single pole, over the attenuation."""
    bandwidth_hz = 1 / (4 * tau_ns * 1e-9)
    return white_nv_per_rthz * 1e-3 * math.sqrt(bandwidth_hz) / attenuation_v_per_v


def total_noise_uv(*terms_uv):
    """Uncorrelated terms added in power, in uV."""
    return math.sqrt(sum(term * term for term in terms_uv))


def decision_correlation(tau_ns, period_ns=PERIOD_NS):
    """Correlation of the compare noise between two decisions one clock apart."""
    return math.exp(-period_ns / tau_ns)
