# =============================================================================
# test_startup.py  Tests of start-up time after a supply ramp
# =============================================================================

import math

import numpy as np
import pytest

from pemcas.startup import abs_error, level_error, settled_after, start_time
from pemcas.waveform import MeasurementError, read_table

VDD    = 1.2
RAMP   = 10e-6
T90    = 0.9 * RAMP
STOP   = 100e-6
LEVEL  = 0.6
TOL    = 1e-3


def sample_times(seed):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, RAMP, STOP], rng.uniform(0.0, STOP, 6000))))


def supply(time):
    return VDD * np.clip(time / RAMP, 0.0, 1.0)


def approach(time, tau, level=LEVEL):
    elapsed = np.clip(time - T90, 0.0, None)
    return level * (1 - np.exp(-elapsed / tau))


# =============================================================================
# Settling after the ramp
# =============================================================================

def test_exponential_approach():
    time = sample_times(seed=1)
    settled = settled_after(time, approach(time, 2e-6), LEVEL, TOL)
    assert settled == pytest.approx(T90 + 2e-6 * math.log(LEVEL / TOL), rel=0.01)

    result = start_time(time, supply(time), [("vbias", approach(time, 2e-6), LEVEL, TOL)])
    assert result.start_s == pytest.approx(2e-6 * math.log(LEVEL / TOL), rel=0.01)
    assert result.slowest == "vbias"


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_two(order):
    time = sample_times(seed=2)
    signals = [
        ("vbias", approach(time, 2e-6), LEVEL, TOL),
        ("vocm", approach(time, 3e-6), LEVEL, TOL),
    ][::order]
    result = start_time(time, supply(time), signals)
    assert result.slowest == "vocm"
    assert result.start_s == pytest.approx(3e-6 * math.log(LEVEL / TOL), rel=0.01)


def test_settled_from_start_floors_at_zero():
    time = sample_times(seed=3)
    result = start_time(time, supply(time), [("vbias", np.full(time.size, LEVEL), LEVEL, TOL)])
    assert settled_after(time, np.full(time.size, LEVEL), LEVEL, TOL) == 0.0
    assert result.start_s == 0.0


def test_wrong_level_never_settles():
    time = sample_times(seed=4)
    assert settled_after(time, approach(time, 2e-6, level=0.55), LEVEL, TOL) is None
    signals = [
        ("vbias", approach(time, 2e-6), LEVEL, TOL),
        ("vocm", approach(time, 2e-6, level=0.55), LEVEL, TOL),
    ]
    assert start_time(time, supply(time), signals) == (None, "vocm")


def test_dead_circuit_never_settles():
    time = sample_times(seed=5)
    result = start_time(time, supply(time), [("vocm", np.zeros(time.size), LEVEL, TOL)])
    assert result == (None, "vocm")


def test_error_magnitude():
    assert abs_error(0.605, 0.6) == pytest.approx(0.005)
    assert abs_error(0.595, 0.6) == pytest.approx(0.005)
    with pytest.raises(MeasurementError):
        abs_error(float("nan"), 0.6)


# =============================================================================
# Margin levels
# =============================================================================

def test_level_error_against_a_moving_target():
    time = sample_times(seed=7)
    vdss = 0.108 + 0.02 * (1 - np.exp(-time / 5e-6))
    tail = vdss + 0.06 + 0.005
    error = level_error(tail, 0.0, vdss, 0.06, "TAIL")
    assert np.allclose(error, 0.005)
    vdn = tail + 0.131 + 0.06
    assert np.allclose(level_error(vdn, tail, np.full(time.size, 0.131), 0.06, "VDN"), 0.0)


def test_level_error_settles_with_its_target():
    time = sample_times(seed=8)
    vdss = 0.117 - 0.009 * np.exp(-time / 1e-6)
    level = 0.117 + 0.06
    tail = level * (1 - np.exp(-time / 2e-6))
    error = level_error(tail, 0.0, vdss, 0.06, "TAIL")
    settled = settled_after(time, error, 0.0, 20e-3)
    assert settled == pytest.approx(2e-6 * math.log(level / 20e-3), rel=0.01)


def test_level_error_refuses_garbled_input():
    time = sample_times(seed=9)
    vdss = np.full(time.size, 0.117)
    tail = np.full(time.size, 0.177)
    with pytest.raises(MeasurementError, match="points"):
        level_error(tail, 0.0, vdss[:-1], 0.06, "TAIL")
    broken = vdss.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        level_error(tail, 0.0, broken, 0.06, "TAIL")
    broken = vdss.copy()
    broken[5] = -0.01
    with pytest.raises(MeasurementError, match="not positive"):
        level_error(tail, 0.0, broken, 0.06, "TAIL")
    with pytest.raises(MeasurementError, match="reference of VDN"):
        level_error(tail, tail[:-1], vdss, 0.06, "VDN")


# =============================================================================
# Start-up errors
# =============================================================================

def test_garbled_waveforms():
    time = sample_times(seed=6)
    signal = approach(time, 2e-6)
    with pytest.raises(MeasurementError, match="points"):
        settled_after(time, signal[:-1], LEVEL, TOL)
    broken = signal.copy()
    broken[10] = np.inf
    with pytest.raises(MeasurementError, match="infinite"):
        start_time(time, supply(time), [("vbias", broken, LEVEL, TOL)])
    with pytest.raises(MeasurementError, match="not a positive ramp"):
        start_time(time, -supply(time), [("vbias", signal, LEVEL, TOL)])
    with pytest.raises(MeasurementError, match="no start-up signals"):
        start_time(time, supply(time), [])
    with pytest.raises(MeasurementError, match="not positive"):
        settled_after(time, signal, LEVEL, 0.0)


def test_missing_and_garbled_file(tmp_path, write_file):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "startup.txt", ["v(vdd)", "v(vocm)"])
    path = write_file(" time v(vdd) v(vocm)\n0 0 0\n1e-6 0.12\n", "startup.txt")
    with pytest.raises(MeasurementError, match="2 values for 3"):
        read_table(path, ["v(vdd)", "v(vocm)"])
