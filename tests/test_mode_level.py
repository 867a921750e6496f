# =============================================================================
# test_mode_level.py  Tests of the MODE level figures
# =============================================================================

import re

import numpy as np
import pytest

from pemcas import mode_level
from pemcas.mode_level import Level, held_levels, mode_errors
from pemcas.waveform import MeasurementError

HOLD  = 4e-6
VDD   = 1.2
SLOW  = 60e-6
FAST  = 220e-6
IREF  = 10e-6
NAMES = ["time", mode_level.MODE, mode_level.TAIL, mode_level.SWITCH_SINK]


def staircase(tails, drains=None, levels=mode_level.LEVELS):
    """MODE, tail and switch-sink waveforms holding each level, with a settling tail at each change."""
    drains = drains or [0.0] * len(levels)
    time = np.linspace(0.0, len(levels) * HOLD, 20 * len(levels) * 10 + 1)
    index = np.minimum((time / HOLD).astype(int), len(levels) - 1)
    mode = np.array(levels)[index] * VDD
    tail = np.array(tails)[index]
    start = index * HOLD
    previous = np.array(tails)[np.maximum(index - 1, 0)]
    tail = tail + (previous - tail) * np.exp(-(time - start) / 100e-9)
    sink = np.array(drains)[index]
    return time, mode, tail, sink


def write_run(folder, columns, log="hold_s = 4e-06\niref_a = 1e-05\nvdd_v = 1.2\n"):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    (folder / mode_level.WAVEFORMS).write_text(" " + " ".join(NAMES) + "\n" + rows + "\n")
    (folder / "run.log").write_text(log)


GOOD = [SLOW, SLOW, SLOW, FAST, FAST, FAST, FAST, SLOW, SLOW]


# -----------------------------------------------------------------------------
# Held levels
# -----------------------------------------------------------------------------

def test_held_levels_reads_each_level():
    levels = held_levels(*staircase(GOOD), HOLD, VDD)
    assert [level.fraction for level in levels] == list(mode_level.LEVELS)
    assert [level.tail for level in levels] == pytest.approx(GOOD, rel=1e-9)


def test_held_levels_refuses_a_mode_at_the_wrong_level():
    time, mode, tail, sink = staircase(GOOD)
    with pytest.raises(MeasurementError, match="level 2"):
        held_levels(time, mode * np.where((time > 2 * HOLD) & (time < 3 * HOLD), 0.9, 1.0), tail, sink, HOLD, VDD)


def test_held_levels_refuses_a_short_run():
    time, mode, tail, sink = staircase(GOOD)
    keep = time < 8.5 * HOLD
    with pytest.raises(MeasurementError, match="before the last level"):
        held_levels(time[keep], mode[keep], tail[keep], sink[keep], HOLD, VDD)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_clean_modes_give_no_error():
    tail_error, drain = mode_errors(held_levels(*staircase(GOOD), HOLD, VDD), IREF)
    assert tail_error == pytest.approx(0.0, abs=1e-6)
    assert drain == 0.0


@pytest.mark.parametrize("index", [2, 6])
def test_a_tail_between_the_modes_is_its_distance_from_the_nearer(index):
    tails = list(GOOD)
    tails[index] = 1.2 * SLOW
    tail_error, _ = mode_errors(held_levels(*staircase(tails), HOLD, VDD), IREF)
    assert tail_error == pytest.approx(20.0, rel=1e-6)


def test_the_worst_level_counts_in_either_order():
    first, second = list(GOOD), list(GOOD)
    first[1], first[5] = 1.1 * SLOW, 0.97 * FAST
    second[1], second[5] = 1.03 * SLOW, 0.9 * FAST
    assert mode_errors(held_levels(*staircase(first), HOLD, VDD), IREF)[0] == pytest.approx(10.0, rel=1e-6)
    assert mode_errors(held_levels(*staircase(second), HOLD, VDD), IREF)[0] == pytest.approx(10.0, rel=1e-6)


def test_drain_is_the_largest_switch_current_in_percent_of_iref_either_sign():
    drains = [0.0] * 9
    drains[2], drains[6] = 0.4e-6, -0.9e-6
    _, drain = mode_errors(held_levels(*staircase(GOOD, drains), HOLD, VDD), IREF)
    assert drain == pytest.approx(9.0, rel=1e-6)


def test_references_that_give_no_two_modes_fail():
    levels = [Level(fraction, SLOW, 0.0) for fraction in mode_level.LEVELS]
    with pytest.raises(MeasurementError, match="no two modes"):
        mode_errors(levels, IREF)


def test_swapped_references_fail():
    swapped = [FAST if tail == SLOW else SLOW for tail in GOOD]
    with pytest.raises(MeasurementError, match="no two modes"):
        mode_errors(held_levels(*staircase(swapped), HOLD, VDD), IREF)


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    tails = list(GOOD)
    tails[3] = 0.94 * FAST
    write_run(tmp_path, staircase(tails, [0, 0, 0.2e-6, 0, 0, 0, 0, 0, 0]))
    figures = mode_level.mode_level_figures(tmp_path)
    assert figures["tail_slow_ua"] == pytest.approx(60.0)
    assert figures["tail_fast_ua"] == pytest.approx(220.0)
    assert figures["tail_error_pct"] == pytest.approx(6.0, rel=1e-6)
    assert figures["iref_drain_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["mode_error_pct"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("log", ["hold_s = 4e-06\nvdd_v = 1.2\n", "hold_s = failed\niref_a = 1e-05\nvdd_v = 1.2\n"])
def test_a_run_with_a_missing_or_garbled_value_fails(tmp_path, log):
    write_run(tmp_path, staircase(GOOD), log)
    with pytest.raises(MeasurementError):
        mode_level.mode_level_figures(tmp_path)


def test_a_run_with_a_garbled_table_fails(tmp_path):
    write_run(tmp_path, staircase(GOOD))
    path = tmp_path / mode_level.WAVEFORMS
    lines = path.read_text().splitlines()
    lines[40] = re.sub(r"\S+$", "nan", lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        mode_level.mode_level_figures(tmp_path)


def test_a_run_without_its_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("hold_s = 4e-06\niref_a = 1e-05\nvdd_v = 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mode_level.main([]) == 1
    assert "not found" in capsys.readouterr().err
