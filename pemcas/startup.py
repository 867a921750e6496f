# =============================================================================
# startup.py  Start-up time after a supply ramp
# =============================================================================

from typing import NamedTuple, Optional

import numpy as np

from pemcas.settle import last_exit, sampled_waveform
from pemcas.waveform import MeasurementError, finite_array, finite_number, same_length

SUPPLY_FRACTION = 0.9


class StartTime(NamedTuple):
    start_s: Optional[float]
    slowest: str


def settled_after(time, signal, expected, tolerance):
    """Earliest time from which the signal stays within tolerance of expected.

    Returns None when the signal is outside the band at the end of the run.
    """
    time, signal = sampled_waveform(time, signal)
    expected = finite_number(expected, "expected")
    tolerance = finite_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasurementError(f"tolerance {tolerance} is not positive")
    if abs(signal[-1] - expected) > tolerance:
        return None
    exit_time = last_exit(time, signal, expected, tolerance)
    return float(time[0]) if exit_time is None else exit_time


def supply_t90(time, supply):
    time, supply = sampled_waveform(time, supply)
    if supply[-1] <= 0:
        raise MeasurementError(f"supply ends at {supply[-1]} V, not a positive ramp")
    level = SUPPLY_FRACTION * supply[-1]
    reached = np.flatnonzero(supply >= level)
    k = int(reached[0])
    if k == 0:
        return float(time[0])
    fraction = (level - supply[k - 1]) / (supply[k] - supply[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def start_time(time, supply, signals):
    """Time from the supply reaching 90% of its final value until every signal has settled.

    signals holds (name, waveform, expected, tolerance). The expected levels
    are design values, so a dead circuit never counts as settled. start_s is
    None, and slowest names the culprit, when a signal never settles.
    """
    signals = list(signals)
    if not signals:
        raise MeasurementError("no start-up signals")
    t90 = supply_t90(time, supply)

    slowest = None
    for name, waveform, expected, tolerance in signals:
        settled = settled_after(time, waveform, expected, tolerance)
        if settled is None:
            return StartTime(None, name)
        start_s = max(settled - t90, 0.0)
        if slowest is None or start_s > slowest.start_s:
            slowest = StartTime(start_s, name)
    return slowest


def level_error(node, reference, vdss, margin, name):
    """Node minus its design level, reference + vdss + margin, at each time point.

    vdss is the saved saturation voltage of the device that the level serves,
    so the level follows the corner and temperature of the run, never the
    node's own end value.
    """
    node = finite_array(node, name)
    vdss = finite_array(vdss, f"vdss under {name}")
    same_length(node, vdss, name, f"vdss under {name}")
    if np.ndim(reference) == 0:
        reference = np.full(node.size, finite_number(reference, f"reference of {name}"))
    reference = finite_array(reference, f"reference of {name}")
    same_length(node, reference, name, f"reference of {name}")
    margin = finite_number(margin, "margin")
    if np.any(vdss <= 0):
        index = int(np.flatnonzero(vdss <= 0)[0])
        raise MeasurementError(f"vdss under {name} is {vdss[index]} V at point {index}, not positive")
    return node - (reference + vdss + margin)


def abs_error(measured, expected):
    return abs(finite_number(measured, "measured") - finite_number(expected, "expected"))
