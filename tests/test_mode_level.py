# =============================================================================
# test_mode_level.py  Tests of the MODE level figures
# =============================================================================

import re

import numpy as np
import pytest

from pemcas import mode_level
from pemcas.mode_level import Level, held_levels, mode_errors, thresholds
from pemcas.waveform import MeasurementError

HOLD  = 4e-6
VDD   = 1.2
SLOW  = 60e-6
FAST  = 220e-6
IREF  = 10e-6
RAMP  = 10e-6
RISE  = 0.57 * VDD
FALL  = 0.45 * VDD
GATE  = 0.25
NAMES = ["time", mode_level.MODE, mode_level.FAST_GATE, mode_level.REFERENCE, mode_level.TAIL,
         mode_level.SWITCH_SINK]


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


def ramps(rise=RISE, fall=FALL, start=len(mode_level.LEVELS) * HOLD):
    """MODE ramped from 0 to VDD and back, and a fast gate that follows IREF from rise down to fall."""
    time = np.linspace(start, start + 2 * RAMP, 4001)
    mode = np.where(time <= start + RAMP, (time - start) / RAMP, (start + 2 * RAMP - time) / RAMP) * VDD
    up = time <= start + RAMP
    gate = np.where(up, mode > rise, mode > fall) * GATE
    return time, mode, gate


def full_run(tails, drains=None, rise=RISE, fall=FALL):
    time, mode, tail, sink = staircase(tails, drains)
    ramp_time, ramp_mode, ramp_gate = ramps(rise, fall)
    gate = np.where(mode > VDD / 2, GATE, 0.0)
    every = np.concatenate([time, ramp_time[1:]])
    return (every, np.concatenate([mode, ramp_mode[1:]]), np.concatenate([gate, ramp_gate[1:]]),
            np.full(every.size, GATE), np.concatenate([tail, np.full(ramp_time.size - 1, tail[-1])]),
            np.concatenate([sink, np.zeros(ramp_time.size - 1)]))


LOG = "hold_s = 4e-06\nramp_s = 1e-05\niref_a = 1e-05\nvdd_v = 1.2\n"


def write_run(folder, columns, log=LOG):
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
# Thresholds
# -----------------------------------------------------------------------------

def drive(rise=RISE, fall=FALL):
    time, mode, gate = ramps(rise, fall)
    return time, mode, gate - GATE / 2


def test_thresholds_of_a_known_trigger():
    rise, fall = thresholds(*drive(), len(mode_level.LEVELS) * HOLD, RAMP, VDD)
    assert rise == pytest.approx(RISE, abs=2e-3)
    assert fall == pytest.approx(FALL, abs=2e-3)


def test_thresholds_keep_their_order_when_swapped():
    rise, fall = thresholds(*drive(rise=0.45 * VDD, fall=0.57 * VDD), len(mode_level.LEVELS) * HOLD, RAMP, VDD)
    assert rise == pytest.approx(0.45 * VDD, abs=2e-3)
    assert fall == pytest.approx(0.57 * VDD, abs=2e-3)


def test_thresholds_refuse_a_drive_that_never_switches():
    time, mode, _ = drive()
    with pytest.raises(MeasurementError, match="never switches"):
        thresholds(time, mode, np.where(time <= time[0] + RAMP, -0.1, 0.1), time[0], RAMP, VDD)


def test_thresholds_refuse_a_drive_that_starts_high():
    time, mode, _ = drive()
    with pytest.raises(MeasurementError, match="does not start low"):
        thresholds(time, mode, np.full(time.size, 0.1), time[0], RAMP, VDD)


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    tails = list(GOOD)
    tails[3] = 0.94 * FAST
    write_run(tmp_path, full_run(tails, [0, 0, 0.2e-6, 0, 0, 0, 0, 0, 0]))
    figures = mode_level.mode_level_figures(tmp_path)
    assert figures["tail_slow_ua"] == pytest.approx(60.0)
    assert figures["tail_fast_ua"] == pytest.approx(220.0)
    assert figures["tail_error_pct"] == pytest.approx(6.0, rel=1e-6)
    assert figures["iref_drain_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["mode_error_pct"] == pytest.approx(6.0, rel=1e-6)
    assert figures["mode_rise_pct"] == pytest.approx(57.0, abs=0.2)
    assert figures["mode_fall_pct"] == pytest.approx(45.0, abs=0.2)
    assert figures["hysteresis_pct"] == pytest.approx(12.0, abs=0.3)


@pytest.mark.parametrize("log", [LOG.replace("iref_a = 1e-05\n", ""), LOG.replace("hold_s = 4e-06", "hold_s = failed")])
def test_a_run_with_a_missing_or_garbled_value_fails(tmp_path, log):
    write_run(tmp_path, full_run(GOOD), log)
    with pytest.raises(MeasurementError):
        mode_level.mode_level_figures(tmp_path)


def test_a_run_with_a_garbled_table_fails(tmp_path):
    write_run(tmp_path, full_run(GOOD))
    path = tmp_path / mode_level.WAVEFORMS
    lines = path.read_text().splitlines()
    lines[40] = re.sub(r"\S+$", "nan", lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        mode_level.mode_level_figures(tmp_path)


def test_a_run_without_its_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mode_level.main([]) == 1
    assert "not found" in capsys.readouterr().err
