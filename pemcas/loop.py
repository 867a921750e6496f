# =============================================================================
# loop.py  Loop gain and phase margin by double injection
# =============================================================================

from typing import NamedTuple

import numpy as np

from pemcas.waveform import MeasurementError, finite_array, increasing, same_length

POSITIVE_FEEDBACK_DEG = 90.0


class PhaseMargin(NamedTuple):
    ugf_hz: float
    pm_deg: float


def loop_gain(v_a, v_b, i_a, i_b):
    """Loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2) from the two injection runs.

    The voltage run puts a series source from node a on the driver side to
    node b on the load side, V(b) - V(a) being the injected voltage, and
    Tv = -V(a)/V(b). The current run injects into the joined node, i_a and i_b
    leave it into the driver side and the load side, and Ti = i_a/i_b.
    """
    v_a = finite_array(v_a, "v_a", complex_ok=True)
    v_b = finite_array(v_b, "v_b", complex_ok=True)
    i_a = finite_array(i_a, "i_a", complex_ok=True)
    i_b = finite_array(i_b, "i_b", complex_ok=True)
    same_length(v_a, v_b, "v_a", "v_b")
    same_length(v_a, i_a, "v_a", "i_a")
    same_length(v_a, i_b, "v_a", "i_b")
    if np.any(v_b == 0) or np.any(i_b == 0):
        raise MeasurementError("v_b or i_b is 0 at some frequency, the injection did not reach the load")

    voltage_ratio = -v_a / v_b
    current_ratio = i_a / i_b
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is 0 at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1.

    The phase is unwrapped from the lowest frequency and must start within
    90 degrees of 0, as a negative-feedback loop does.
    """
    frequency = finite_array(frequency, "frequency")
    loop = finite_array(loop, "loop gain", complex_ok=True)
    same_length(frequency, loop, "frequency", "loop gain")
    if frequency.size < 2:
        raise MeasurementError("loop gain needs at least 2 frequencies")
    if frequency[0] <= 0:
        raise MeasurementError(f"lowest frequency {frequency[0]} is not positive")
    increasing(frequency, "frequency")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is 0 at some frequency")

    # Sign at the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > POSITIVE_FEEDBACK_DEG:
        raise MeasurementError(
            f"loop phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, a positive-feedback loop")
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, below 1")

    # First fall through 1
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasurementError(f"|T| never falls through 1 up to {frequency[-1]:g} Hz")
    k = int(falls[0])
    log_f = np.log(frequency[k:k + 2])
    log_m = np.log(magnitude[k:k + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    ugf = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    phase_at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return PhaseMargin(ugf, float(180.0 + phase_at_ugf))
