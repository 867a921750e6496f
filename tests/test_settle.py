# =============================================================================
# test_settle.py  Tests of settling time and closed-loop gain
# =============================================================================

import math

import numpy as np
import pytest

from pemcas.settle import Settle, closed_gain, recovery_error_pct, settle, worst_gain, worst_settle
from pemcas.waveform import MeasurementError, read_table

TAU   = 5e-9
EDGE  = 10e-9
END   = 250e-9
BAND  = 1e-3


def sample_times(end, count, seed):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, EDGE, end], rng.uniform(0.0, end, count))))


def rc_step(time, amplitude):
    elapsed = np.clip(time - EDGE, 0.0, None)
    return amplitude * (1 - np.exp(-elapsed / TAU))


def ringing_step(time, amplitude, zeta, natural):
    elapsed = np.clip(time - EDGE, 0.0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * natural * elapsed)
    shape = np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed)
    return amplitude * (1 - envelope * shape)


def analytic_last_exit(function, amplitude, stop):
    band = BAND * abs(amplitude)
    grid = np.linspace(EDGE, stop, 2_000_001)
    outside = np.flatnonzero(np.abs(function(grid) - amplitude) > band)
    low, high = grid[outside[-1]], grid[outside[-1] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(function(np.array([middle]))[0] - amplitude) > band:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) - EDGE


# =============================================================================
# First-order step
# =============================================================================

@pytest.mark.parametrize("amplitude", [0.25, -0.25])
def test_rc_step(amplitude):
    time = sample_times(END, 3000, seed=7)
    result = settle(time, rc_step(time, amplitude), EDGE, END)
    assert result.final == pytest.approx(amplitude, rel=1e-9)
    assert result.settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_rc_step_wider_band():
    time = sample_times(END, 3000, seed=8)
    result = settle(time, rc_step(time, 0.25), EDGE, END, tolerance=1e-2)
    assert result.settle_s == pytest.approx(TAU * math.log(100), rel=0.01)


def test_rc_step_later_edge():
    time = sample_times(END, 3000, seed=9)
    shifted = rc_step(time - 20e-9, -0.25)
    result = settle(time, shifted, EDGE + 20e-9, END)
    assert result.settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_rc_step_with_repeated_breakpoint():
    time = np.sort(np.concatenate((sample_times(END, 3000, seed=10), [EDGE, 40e-9])))
    result = settle(time, rc_step(time, 0.25), EDGE, END)
    assert result.settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_two_steps_in_one_run():
    second_edge = 260e-9
    time = np.unique(np.concatenate((sample_times(500e-9, 6000, seed=22), [second_edge])))
    later = np.clip(time - second_edge, 0.0, None)
    value = rc_step(time, 0.25) - 0.5 * (1 - np.exp(-later / TAU))
    first = settle(time, value, EDGE, END)
    second = settle(time, value, second_edge, 500e-9)
    assert first.final == pytest.approx(0.25, rel=1e-9)
    assert first.settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)
    assert second.final == pytest.approx(-0.25, rel=1e-9)
    assert second.settle_s == pytest.approx(TAU * math.log(2000), rel=0.01)


def test_final_is_time_weighted():
    dense = np.linspace(230e-9, 240e-9, 60)
    sparse = np.linspace(241e-9, 250e-9, 4)
    time = np.concatenate((np.linspace(0, 229e-9, 300), dense, sparse))
    drift = 0.25 * (1 + 5e-4 * (time - 240e-9) / 10e-9)
    result = settle(time, np.where(time > EDGE, drift, 0.0), EDGE, END)
    assert result.final == pytest.approx(0.25, rel=1e-9)


def test_never_leaves_band():
    time = sample_times(END, 500, seed=11)
    result = settle(time, np.full(time.size, 0.25), EDGE, END)
    assert result == Settle(0.0, pytest.approx(0.25))


# =============================================================================
# Ringing step
# =============================================================================

@pytest.mark.parametrize("amplitude", [0.25, -0.25])
def test_ringing_step(amplitude):
    natural = 2 * math.pi * 50e6
    end = 400e-9

    def function(time):
        return ringing_step(time, amplitude, 0.3, natural)

    expected = analytic_last_exit(function, amplitude, end)
    time = sample_times(end, 8000, seed=12)
    result = settle(time, function(time), EDGE, end)
    assert result.settle_s == pytest.approx(expected, rel=0.01)
    assert result.final == pytest.approx(amplitude, rel=1e-9)


# =============================================================================
# Settling errors
# =============================================================================

def test_edge_not_before_end():
    time = sample_times(END, 500, seed=13)
    with pytest.raises(MeasurementError, match="not before end"):
        settle(time, rc_step(time, 0.25), END, END)


def test_window_outside_data():
    time = sample_times(END, 500, seed=14)
    with pytest.raises(MeasurementError, match="outside the data"):
        settle(time, rc_step(time, 0.25), EDGE, END + 1e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        settle(time + 20e-9, rc_step(time, 0.25), EDGE, END)


def test_window_before_edge():
    time = sample_times(END, 500, seed=15)
    with pytest.raises(MeasurementError, match="before the edge"):
        settle(time, rc_step(time, 0.25), EDGE, EDGE + 10e-9)


def test_few_samples_in_window():
    time = np.concatenate((np.linspace(0, 200e-9, 200), [240e-9, 250e-9]))
    with pytest.raises(MeasurementError, match="samples in the final window"):
        settle(time, rc_step(time, 0.25), EDGE, END)


def test_final_zero():
    time = sample_times(END, 500, seed=16)
    with pytest.raises(MeasurementError, match="exactly 0"):
        settle(time, np.zeros(time.size), EDGE, END)


def test_not_settled_at_end():
    time = sample_times(END, 500, seed=17)
    with pytest.raises(MeasurementError, match="outside the band"):
        settle(time, 1e-3 + time * 1e6, EDGE, END)


def test_nan_and_length():
    time = sample_times(END, 500, seed=18)
    value = rc_step(time, 0.25)
    with pytest.raises(MeasurementError, match="points"):
        settle(time, value[:-1], EDGE, END)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settle(time, value, EDGE, END)


def test_time_going_back():
    time = sample_times(END, 500, seed=19)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError, match="non-decreasing"):
        settle(time, rc_step(time, 0.25), EDGE, END)


# =============================================================================
# From a file
# =============================================================================

def write_step(path, time, value):
    lines = [" time            v(outd)"]
    lines += [f" {t:.9e} {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def test_step_from_file(tmp_path):
    time = sample_times(END, 3000, seed=20)
    path = tmp_path / "step.txt"
    write_step(path, time, rc_step(time, -0.25))
    table = read_table(path, ["v(outd)"])
    result = settle(table["time"], table["v(outd)"], EDGE, END)
    assert result.settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_step_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "step.txt", ["v(outd)"])
    time = sample_times(END, 300, seed=21)
    value = rc_step(time, 0.25)
    value[40] = np.nan
    path = tmp_path / "step.txt"
    write_step(path, time, value)
    with pytest.raises(MeasurementError, match="NaN"):
        read_table(path, ["v(outd)"])


# =============================================================================
# Figures over several steps
# =============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_settle(order):
    results = [Settle(31e-9, 0.25), Settle(44e-9, -0.25), Settle(12e-9, 0.25)][::order]
    assert worst_settle(results) == 44e-9


def test_worst_settle_empty():
    with pytest.raises(MeasurementError):
        worst_settle([])


def test_closed_gain_signs():
    assert closed_gain(0.5, 0.25) == pytest.approx(2.0)
    assert closed_gain(-0.5, -0.25) == pytest.approx(2.0)
    assert closed_gain(-0.5, 0.25) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        closed_gain(0.5, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain(order):
    assert worst_gain([1.990, 2.004][::order], 2.0) == 1.990
    assert worst_gain([1.997, 2.008][::order], 2.0) == 2.008


def test_worst_gain_errors():
    with pytest.raises(MeasurementError):
        worst_gain([], 2.0)
    with pytest.raises(MeasurementError):
        worst_gain([2.0, float("nan")], 2.0)


@pytest.mark.parametrize("final, reference, expected", [(0.2495, 0.25, 0.2), (0.2505, 0.25, 0.2),
                                                         (-0.2495, -0.25, 0.2), (0.25, 0.2, 25.0)])
def test_recovery_error(final, reference, expected):
    assert recovery_error_pct(final, reference) == pytest.approx(expected)


@pytest.mark.parametrize("final, reference", [(0.25, 0.0), (-0.25, 0.25), ("x", 0.25), (float("nan"), 0.25)])
def test_recovery_error_refuses(final, reference):
    with pytest.raises(MeasurementError):
        recovery_error_pct(final, reference)

