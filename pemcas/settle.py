# =============================================================================
# settle.py  Settling time and final value of a step
# =============================================================================

from dataclasses import dataclass

import numpy as np

from pemcas.waveform import MeasurementError, finite_array, finite_number, increasing, same_length

MIN_WINDOW_SAMPLES = 5


@dataclass(frozen=True)
class Settle:
    settle_s: float
    final: float


# =============================================================================
# Shared helpers
# =============================================================================

def sampled_waveform(time, value):
    time = finite_array(time, "time")
    value = finite_array(value, "value")
    same_length(time, value, "time", "value")
    if time.size < 2:
        raise MeasurementError(f"waveform has {time.size} point, needs at least 2")
    increasing(time, "time", allow_equal=True)
    return time, value


def segment(time, value, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    seg_time = np.concatenate(([start], time[inside], [stop]))
    seg_value = np.concatenate(([ends[0]], value[inside], [ends[1]]))
    return seg_time, seg_value


def last_exit(time, value, target, band):
    """Time of the last exit from |value - target| <= band, by linear interpolation.

    Returns None when the samples never leave the band. The last sample must
    be inside the band, which the caller checks.
    """
    deviation = value - target
    outside = np.abs(deviation) > band
    if not np.any(outside):
        return None
    k = int(np.flatnonzero(outside)[-1])
    side = np.sign(deviation[k])
    drop = deviation[k] - deviation[k + 1]
    fraction = (deviation[k] - side * band) / drop
    return float(time[k] + fraction * (time[k + 1] - time[k]))


# =============================================================================
# Settling of one step
# =============================================================================

def settle(time, value, edge, end, tolerance=1e-3, final_window=20e-9):
    """Settling time after edge to tolerance of the final value, and that value.

    The final value is the time-weighted mean over the last final_window
    before end. The band is tolerance times the magnitude of the final value.
    """
    time, value = sampled_waveform(time, value)
    edge = finite_number(edge, "edge")
    end = finite_number(end, "end")
    tolerance = finite_number(tolerance, "tolerance")
    final_window = finite_number(final_window, "final_window")

    # Window checks
    if edge >= end:
        raise MeasurementError(f"edge {edge} is not before end {end}")
    if tolerance <= 0 or final_window <= 0:
        raise MeasurementError("tolerance and final_window must be positive")
    window_start = end - final_window
    if edge < time[0] or end > time[-1]:
        raise MeasurementError(
            f"edge {edge} to end {end} lies outside the data {time[0]} to {time[-1]}")
    if window_start < edge:
        raise MeasurementError(f"final window starts at {window_start}, before the edge {edge}")
    count = int(np.count_nonzero((time > window_start) & (time < end)))
    if count < MIN_WINDOW_SAMPLES:
        raise MeasurementError(
            f"{count} samples in the final window, needs at least {MIN_WINDOW_SAMPLES}")

    # Final value
    window_time, window_value = segment(time, value, window_start, end)
    final = float(np.trapezoid(window_value, window_time) / final_window)
    if final == 0.0:
        raise MeasurementError("final value is exactly 0, no band can be set")
    band = tolerance * abs(final)

    # Last exit from the band
    step_time, step_value = segment(time, value, edge, end)
    if abs(step_value[-1] - final) > band:
        raise MeasurementError(
            f"value {step_value[-1]} at end is outside the band {final} +- {band}")
    exit_time = last_exit(step_time, step_value, final, band)
    settle_s = 0.0 if exit_time is None else exit_time - edge
    return Settle(settle_s, final)


# =============================================================================
# Figures over several steps
# =============================================================================

def worst_settle(results):
    results = list(results)
    if not results:
        raise MeasurementError("no settling results")
    times = [finite_number(result.settle_s, "settle_s") for result in results]
    return max(times)


def closed_gain(final, input_step):
    final = finite_number(final, "final")
    input_step = finite_number(input_step, "input_step")
    if input_step == 0.0:
        raise MeasurementError("input step is 0")
    return final / input_step


def worst_gain(gains, nominal):
    nominal = finite_number(nominal, "nominal")
    gains = [finite_number(gain, "gain") for gain in gains]
    if not gains:
        raise MeasurementError("no gains")
    return max(gains, key=lambda gain: abs(gain - nominal))


def recovery_error_pct(final, reference):
    """Distance of a final value from the same sample's value in an undisturbed phase, in percent of the latter."""
    final = finite_number(final, "final")
    reference = finite_number(reference, "reference")
    if reference == 0.0:
        raise MeasurementError("reference final value is 0")
    if (final > 0) != (reference > 0):
        raise MeasurementError(f"final value {final} and reference {reference} differ in sign")
    return abs(final - reference) / abs(reference) * 100
