# =============================================================================
# swing.py  Output swing from a DC transfer curve
# =============================================================================

from typing import NamedTuple, Optional

import numpy as np

from pemcas.waveform import MeasurementError, finite_array, finite_number, increasing, same_length

MIN_POINTS = 10


class Swing(NamedTuple):
    swing_vpp: float
    low: float
    high: float
    cm_shift: Optional[float]


def transfer_curve(input_diff, output_diff, minimum):
    sweep = finite_array(input_diff, "input_diff")
    output = finite_array(output_diff, "output_diff")
    same_length(sweep, output, "input_diff", "output_diff")
    if sweep.size < minimum:
        raise MeasurementError(f"sweep has {sweep.size} points, needs at least {minimum}")
    if sweep[-1] < sweep[0]:
        increasing(-sweep, "input_diff (descending)")
    else:
        increasing(sweep, "input_diff")
    return sweep, output


def incremental_gain(input_diff, output_diff):
    """d(vod)/d(vid) by second-order central differences on a nonuniform sweep."""
    sweep, output = transfer_curve(input_diff, output_diff, 3)
    return np.gradient(output, sweep)


def band_end(output, gain_db, centre, step, min_gain_db):
    j = centre
    while 0 <= j + step < output.size and gain_db[j + step] >= min_gain_db:
        j += step
    if not 0 <= j + step < output.size:
        side = "high" if step > 0 else "low"
        raise MeasurementError(
            f"gain stays above {min_gain_db} dB to the {side} end of the sweep, widen the sweep")
    fraction = (gain_db[j] - min_gain_db) / (gain_db[j] - gain_db[j + step])
    return j, fraction, output[j] + fraction * (output[j + step] - output[j])


def swing(input_diff, output_diff, min_gain_db=55.0, output_cm=None):
    """Output range around vod = 0 over which the incremental gain holds min_gain_db.

    The ends are interpolated in gain between samples. A centre gain below
    the limit gives a swing of 0. The gain must fall below the limit inside
    the sweep on both sides, else the sweep is too narrow to measure.
    """
    sweep, output = transfer_curve(input_diff, output_diff, MIN_POINTS)
    min_gain_db = finite_number(min_gain_db, "min_gain_db")
    if output_cm is not None:
        output_cm = finite_array(output_cm, "output_cm")
        same_length(sweep, output_cm, "input_diff", "output_cm")
    if not (np.any(output <= 0) and np.any(output >= 0)):
        raise MeasurementError(
            f"output_diff stays between {output.min():g} and {output.max():g}, never crossing 0")

    # Gain in dB
    gain = np.abs(np.gradient(output, sweep))
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(gain)
    centre = int(np.argmin(np.abs(output)))
    if gain_db[centre] < min_gain_db:
        return Swing(0.0, float(output[centre]), float(output[centre]),
                     None if output_cm is None else 0.0)

    # Ends of the band
    low_index, low_fraction, low_end = band_end(output, gain_db, centre, -1, min_gain_db)
    high_index, high_fraction, high_end = band_end(output, gain_db, centre, 1, min_gain_db)
    low, high = sorted((float(low_end), float(high_end)))

    # Common-mode shift
    cm_shift = None
    if output_cm is not None:
        low_cm = output_cm[low_index] + low_fraction * (output_cm[low_index - 1] - output_cm[low_index])
        high_cm = output_cm[high_index] + high_fraction * (output_cm[high_index + 1] - output_cm[high_index])
        span = np.concatenate(([low_cm], output_cm[low_index:high_index + 1], [high_cm]))
        cm_shift = float(np.max(np.abs(span - output_cm[centre])))
    return Swing(high - low, low, high, cm_shift)


def cm_shift_within(output_diff, output_cm, half_range):
    """Largest move of the output common mode from vod = 0 while |vod| <= half_range.

    The ends at +-half_range are interpolated, and the curve must reach both.
    """
    output = finite_array(output_diff, "output_diff")
    output_cm = finite_array(output_cm, "output_cm")
    same_length(output, output_cm, "output_diff", "output_cm")
    half_range = finite_number(half_range, "half_range")
    if half_range <= 0:
        raise MeasurementError("half_range must be positive")
    order = np.argsort(output)
    output, output_cm = output[order], output_cm[order]
    if output[0] > -half_range or output[-1] < half_range:
        raise MeasurementError(
            f"output_diff spans {output[0]:g} to {output[-1]:g} V, short of +-{half_range:g} V")
    centre = float(np.interp(0.0, output, output_cm))
    inside = np.abs(output) <= half_range
    ends = np.interp([-half_range, half_range], output, output_cm)
    span = np.concatenate((ends, output_cm[inside]))
    return float(np.max(np.abs(span - centre)))
