# =============================================================================
# test_bias_ramp.py  Tests of the bias core's start supply
# =============================================================================

import numpy as np
import pytest

from pemcas.bias_ramp import bias_ramp_figures, core_start_supply, levels_after_ramp
from pemcas.waveform import MeasurementError

VDD   = 1.08
RAMP  = 1e-3
STOP  = RAMP + 20e-6
DROP  = 0.05
LEVEL = 0.35


def sample_times(seed):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, RAMP, STOP], rng.uniform(0.0, STOP, 8000))))


def supply(time):
    return VDD * np.clip(time / RAMP, 0.0, 1.0)


def released_at(time, level):
    """Alive node that follows the supply once it has passed level, and sits at 0 V before."""
    ramp = supply(time)
    return np.where(ramp >= level, ramp, 0.0)


def drop_from(time, level, slope=0.0):
    """PTAT resistor drop that steps to 90 % at level and creeps to its end value."""
    ramp = supply(time)
    rising = np.where(ramp >= level, 0.9 * DROP + slope * (ramp - level), 0.0)
    return np.minimum(rising, DROP)


# =============================================================================
# Core start
# =============================================================================

def test_start_at_release():
    time = sample_times(seed=1)
    drop = drop_from(time, 0.70, slope=0.1)
    start = core_start_supply(time, supply(time), released_at(time, 0.70), drop)
    assert start == pytest.approx(0.70, abs=2e-3)


@pytest.mark.parametrize("alive_level, current_level", [(0.60, 0.85), (0.85, 0.60)])
def test_start_is_the_later_of_release_and_current(alive_level, current_level):
    time = sample_times(seed=2)
    drop = drop_from(time, current_level, slope=0.1)
    start = core_start_supply(time, supply(time), released_at(time, alive_level), drop)
    assert start == pytest.approx(0.85, abs=2e-3)


def test_current_band_is_ten_percent():
    time = sample_times(seed=3)
    ramp = supply(time)
    drop = DROP * np.clip(ramp / 0.9, 0.0, 1.0)
    start = core_start_supply(time, ramp, ramp, drop)
    assert start == pytest.approx(0.81, abs=2e-3)


def test_last_entry_counts_after_a_relapse():
    time = sample_times(seed=4)
    ramp = supply(time)
    alive = released_at(time, 0.5)
    alive[(ramp > 0.80) & (ramp < 0.82)] = 0.0
    start = core_start_supply(time, ramp, alive, drop_from(time, 0.5, slope=1.0))
    assert start == pytest.approx(0.82, abs=2e-3)


def test_dead_core_fails():
    time = sample_times(seed=5)
    ramp = supply(time)
    with pytest.raises(MeasurementError, match="never started"):
        core_start_supply(time, ramp, ramp, np.full(time.size, 1e-4))
    with pytest.raises(MeasurementError, match="hold-off"):
        core_start_supply(time, ramp, np.zeros(time.size), drop_from(time, 0.6))
    with pytest.raises(MeasurementError, match="hold-off"):
        core_start_supply(time, ramp, 0.4 * ramp, drop_from(time, 0.6))
    with pytest.raises(MeasurementError, match="never started"):
        core_start_supply(time, ramp, ramp, -drop_from(time, 0.6))


def test_garbled_core_waveforms():
    time = sample_times(seed=6)
    ramp = supply(time)
    alive = released_at(time, 0.7)
    drop = drop_from(time, 0.7)
    with pytest.raises(MeasurementError, match="points"):
        core_start_supply(time, ramp, alive[:-1], drop)
    broken = drop.copy()
    broken[20] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        core_start_supply(time, ramp, alive, broken)


# =============================================================================
# Levels after the ramp
# =============================================================================

def test_slow_level_after_the_ramp():
    time = sample_times(seed=7)
    after = np.clip(time - RAMP, 0.0, None)
    fast = np.full(time.size, LEVEL)
    slow = LEVEL * (1 - np.exp(-after / 2e-6)) * (time >= RAMP)
    for levels in ({"vdn": fast, "vcp": slow}, {"vcp": slow, "vdn": fast}):
        delay, slowest = levels_after_ramp(time, supply(time), levels)
        assert slowest == "vcp"
        assert delay == pytest.approx(2e-6 * np.log(LEVEL / 5e-3), rel=0.02)


def test_level_settled_before_the_ramp_ends_counts_zero():
    time = sample_times(seed=8)
    delay, _ = levels_after_ramp(time, supply(time), {"vdn": np.full(time.size, LEVEL)})
    assert delay == 0.0
    with pytest.raises(MeasurementError, match="no bias levels"):
        levels_after_ramp(time, supply(time), {})


# =============================================================================
# Run folder
# =============================================================================

def test_missing_and_garbled_table(tmp_path, write_file):
    with pytest.raises(MeasurementError, match="not found"):
        bias_ramp_figures(tmp_path)
    write_file(" time v(vdda) v(xbias.alive)\n0 0 0\n1e-6 0.1 0\n", "bias_ramp.txt")
    with pytest.raises(MeasurementError, match="no column"):
        bias_ramp_figures(tmp_path)


def test_figures_from_a_written_table(tmp_path, write_file):
    time = np.linspace(0.0, STOP, 4001)
    ramp = supply(time)
    alive = released_at(time, 0.75)
    source = ramp - drop_from(time, 0.75, slope=0.1)
    level = np.full(time.size, LEVEL)
    names = ["v(vdda)", "v(xbias.alive)", "v(xbias.pairsource)", "v(vdn)", "v(vcp)",
             "v(vicm)", "v(vocm)", "v(xbias.tail)"]
    rows = np.column_stack([time, ramp, alive, source, level, level, level, level, level])
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows)
    write_file(text + "\n", "bias_ramp.txt")
    figures, _ = bias_ramp_figures(tmp_path)
    assert figures["core_start_v"] == pytest.approx(0.75, abs=2e-3)
    assert figures["levels_after_ramp_us"] == 0.0
