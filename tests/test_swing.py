# =============================================================================
# test_swing.py  Tests of output swing from a DC transfer curve
# =============================================================================

import math

import numpy as np
import pytest

from pemcas.swing import cm_shift_within, incremental_gain, swing
from pemcas.waveform import MeasurementError

GAIN      = 10 ** (66 / 20)
MIN_GAIN  = 10 ** (55 / 20)
ROOT      = math.sqrt(1 - MIN_GAIN / GAIN)


def sweep(limit, count, seed):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([-limit, limit], rng.uniform(-limit, limit, count - 2))))


def clipped(vid, high_limit, low_limit, offset=0.0):
    x = GAIN * (vid - offset)
    return np.where(x >= 0, high_limit * np.tanh(x / high_limit), low_limit * np.tanh(x / low_limit))


# =============================================================================
# Incremental gain
# =============================================================================

def test_incremental_gain_nonuniform():
    vid = sweep(1e-3, 400, seed=1)
    vod = 0.5 * np.tanh(GAIN * vid / 0.5)
    gain = incremental_gain(vid, vod)
    expected = GAIN * (1 - (vod / 0.5) ** 2)
    assert np.max(np.abs(gain[1:-1] - expected[1:-1])) < 0.01 * GAIN


# =============================================================================
# Symmetric and asymmetric curves
# =============================================================================

def test_tanh_swing():
    vid = sweep(1.5e-3, 600, seed=2)
    result = swing(vid, 0.5 * np.tanh(GAIN * vid / 0.5))
    assert result.swing_vpp == pytest.approx(2 * 0.5 * ROOT, rel=0.01)
    assert result.high == pytest.approx(0.5 * ROOT, rel=0.01)
    assert result.low == pytest.approx(-0.5 * ROOT, rel=0.01)
    assert result.cm_shift is None


def test_tanh_swing_other_limit():
    vid = sweep(1.5e-3, 600, seed=3)
    result = swing(vid, 0.5 * np.tanh(GAIN * vid / 0.5), min_gain_db=60.0)
    expected = 2 * 0.5 * math.sqrt(1 - 10 ** (60 / 20) / GAIN)
    assert result.swing_vpp == pytest.approx(expected, rel=0.01)


def test_asymmetric_both_orders():
    vid = sweep(1.5e-3, 600, seed=4)
    vod = clipped(vid, 0.5, 0.3)
    result = swing(vid, vod)
    assert result.high == pytest.approx(0.5 * ROOT, rel=0.01)
    assert result.low == pytest.approx(-0.3 * ROOT, rel=0.01)
    assert result.swing_vpp == pytest.approx(0.8 * ROOT, rel=0.01)

    # Mirrored curve clips first on the high side
    mirrored = swing(-vid[::-1], -vod[::-1])
    assert mirrored.high == pytest.approx(0.3 * ROOT, rel=0.01)
    assert mirrored.low == pytest.approx(-0.5 * ROOT, rel=0.01)

    # Inverting curve and descending sweep
    inverted = swing(vid, -vod)
    assert (inverted.low, inverted.high) == (pytest.approx(-0.5 * ROOT, rel=0.01),
                                             pytest.approx(0.3 * ROOT, rel=0.01))
    descending = swing(vid[::-1], vod[::-1])
    assert descending.swing_vpp == pytest.approx(result.swing_vpp, rel=1e-9)


def test_offset_curve():
    vid = sweep(1.5e-3, 600, seed=5) + 0.2e-3
    vod = clipped(vid, 0.45, 0.35, offset=0.3e-3)
    result = swing(vid, vod)
    assert result.high == pytest.approx(0.45 * ROOT, rel=0.01)
    assert result.low == pytest.approx(-0.35 * ROOT, rel=0.01)


def test_common_mode_shift():
    vid = sweep(1.5e-3, 600, seed=6)
    vod = clipped(vid, 0.5, 0.3)
    vocm = 0.6 + 0.2 * vod ** 2
    result = swing(vid, vod, output_cm=vocm)
    assert result.cm_shift == pytest.approx(0.2 * (0.5 * ROOT) ** 2, rel=0.02)


def test_common_mode_shift_within_the_swing():
    vod = np.linspace(-0.5, 0.5, 201)[::-1]
    vocm = 0.6 + 0.2 * (vod - 0.1) ** 2
    # the centre value is 0.602, the far end at -0.3 V is 0.632
    assert cm_shift_within(vod, vocm, 0.3) == pytest.approx(0.2 * 0.16 - 0.2 * 0.01, rel=1e-3)
    assert cm_shift_within(vod, vocm, 0.15) == pytest.approx(0.2 * 0.0625 - 0.2 * 0.01, rel=1e-2)


def test_common_mode_shift_needs_the_whole_range():
    vod = np.linspace(-0.25, 0.5, 151)
    with pytest.raises(MeasurementError, match="short of"):
        cm_shift_within(vod, np.full(vod.size, 0.6), 0.3)


def test_low_gain_gives_zero():
    vid = sweep(1.5e-3, 600, seed=7)
    result = swing(vid, 0.5 * np.tanh(GAIN * vid / 0.5), min_gain_db=70.0, output_cm=np.full(vid.size, 0.6))
    assert result.swing_vpp == 0.0
    assert result.cm_shift == 0.0


# =============================================================================
# Swing errors
# =============================================================================

def test_too_few_points():
    vid = np.linspace(-1e-3, 1e-3, 9)
    with pytest.raises(MeasurementError, match="at least 10"):
        swing(vid, GAIN * vid)


def test_non_monotonic_sweep():
    vid = sweep(1.5e-3, 600, seed=8)
    vid[100], vid[101] = vid[101], vid[100]
    with pytest.raises(MeasurementError, match="increasing"):
        swing(vid, 0.5 * np.tanh(GAIN * vid / 0.5))


def test_nan():
    vid = sweep(1.5e-3, 600, seed=9)
    vod = 0.5 * np.tanh(GAIN * vid / 0.5)
    vod[300] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        swing(vid, vod)


def test_no_zero_crossing():
    vid = sweep(1.5e-3, 600, seed=10)
    with pytest.raises(MeasurementError, match="never crossing 0"):
        swing(vid, 0.6 + 0.5 * np.tanh(GAIN * vid / 0.5))


def test_sweep_too_narrow():
    vid = sweep(0.1e-3, 200, seed=11)
    with pytest.raises(MeasurementError, match="widen the sweep"):
        swing(vid, 0.5 * np.tanh(GAIN * vid / 0.5))


def test_length_mismatch():
    vid = sweep(1.5e-3, 600, seed=12)
    vod = 0.5 * np.tanh(GAIN * vid / 0.5)
    with pytest.raises(MeasurementError, match="points"):
        swing(vid, vod[:-1])
    with pytest.raises(MeasurementError, match="points"):
        swing(vid, vod, output_cm=np.zeros(10))
