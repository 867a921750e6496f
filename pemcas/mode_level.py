# =============================================================================
# mode_level.py  Tail current with MODE held at middle levels
# =============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from pemcas.runlog import logged_value, run_folder
from pemcas.settle import sampled_waveform
from pemcas.waveform import MeasurementError, finite_number, read_table

WAVEFORMS   = "mode_level.txt"
MODE        = "v(mode)"
FAST_GATE   = "v(xtail.ngf)"
REFERENCE   = "v(iref)"
TAIL        = "i(vpair)"
SWITCH_SINK = "@n.xtail.xmoff.nsg13_lv_nmos[ids]"

# Levels of the deck, as fractions of VDD, in the order that it holds them
LEVELS      = (0.0, 0.4, 0.5, 0.6, 1.0, 0.6, 0.5, 0.4, 0.0)
SLOW_LEVEL  = 0
FAST_LEVEL  = 4

# Each level is judged over the last quarter of its hold.
WINDOW      = 0.25
LEVEL_BAND  = 0.01
MIN_SAMPLES = 5

# Fast and slow references closer than this ratio give no two modes to tell
# apart, so every level would pass.
MIN_MODE_RATIO = 1.5


@dataclass(frozen=True)
class Level:
    fraction: float
    tail: float
    drain: float


# =============================================================================
# Held levels
# =============================================================================

def held_levels(time, mode, tail, sink, hold, vdd, levels=LEVELS):
    """Tail current and largest switch-sink current over the end of each held MODE level."""
    time, mode = sampled_waveform(time, mode)
    _, tail = sampled_waveform(time, tail)
    _, sink = sampled_waveform(time, sink)
    hold = finite_number(hold, "hold")
    vdd = finite_number(vdd, "vdd")
    if hold <= 0 or vdd <= 0:
        raise MeasurementError("hold and vdd must be positive")
    if time[-1] < len(levels) * hold * (1 - 1e-9):
        raise MeasurementError(f"run ends at {time[-1]:.4g} s, before the last level ends at {len(levels) * hold:.4g} s")

    found = []
    for index, fraction in enumerate(levels):
        stop = (index + 1) * hold
        inside = (time >= stop - WINDOW * hold) & (time <= stop)
        if np.count_nonzero(inside) < MIN_SAMPLES:
            raise MeasurementError(f"level {index} has {np.count_nonzero(inside)} samples, needs {MIN_SAMPLES}")
        level = float(np.mean(mode[inside]))
        if abs(level - fraction * vdd) > LEVEL_BAND * vdd:
            raise MeasurementError(
                f"MODE is {level:.4g} V in level {index}, not {fraction:g} of {vdd:g} V")
        found.append(Level(fraction, float(np.mean(tail[inside])), float(np.max(np.abs(sink[inside])))))
    return found


# =============================================================================
# Trigger thresholds
# =============================================================================

def thresholds(time, mode, drive, start, ramp, vdd):
    """MODE where drive first changes sign on the rising ramp and on the falling ramp.

    drive is positive in fast mode. The ramps run from start to start + ramp
    and back to start + 2 ramp.
    """
    time, mode = sampled_waveform(time, mode)
    _, drive = sampled_waveform(time, drive)
    start, ramp, vdd = (finite_number(value, name) for value, name in ((start, "start"), (ramp, "ramp"), (vdd, "vdd")))
    if ramp <= 0 or vdd <= 0:
        raise MeasurementError("ramp and vdd must be positive")
    if time[-1] < (start + 2 * ramp) * (1 - 1e-9):
        raise MeasurementError(f"run ends at {time[-1]:.4g} s, before the ramps end at {start + 2 * ramp:.4g} s")

    found = []
    for begin, rising in ((start, True), (start + ramp, False)):
        inside = (time >= begin) & (time <= begin + ramp)
        high = drive[inside] > 0
        if high.size < 2 or high[0] == rising:
            raise MeasurementError(f"the fast gate does not start {'low' if rising else 'high'} on the "
                                   f"{'rising' if rising else 'falling'} ramp")
        changes = np.flatnonzero(high != high[0])
        if changes.size == 0:
            raise MeasurementError(f"the fast gate never switches on the {'rising' if rising else 'falling'} ramp")
        k = int(changes[0])
        seg_time, seg_drive, seg_mode = time[inside], drive[inside], mode[inside]
        fraction = -seg_drive[k - 1] / (seg_drive[k] - seg_drive[k - 1])
        found.append(float(seg_mode[k - 1] + fraction * (seg_mode[k] - seg_mode[k - 1])))
    return found[0], found[1]


# =============================================================================
# Figures
# =============================================================================

def mode_errors(levels, iref, slow=SLOW_LEVEL, fast=FAST_LEVEL):
    """Worst distance of the tail from the nearer mode and worst switch drain, both in percent.

    The references are the levels held at 0 and at VDD. The drain is the
    current that leaves IREF's diode through the switch, in percent of IREF.
    """
    iref = finite_number(iref, "iref")
    if iref <= 0:
        raise MeasurementError(f"IREF is {iref:g}, not positive")
    slow_tail, fast_tail = levels[slow].tail, levels[fast].tail
    if slow_tail <= 0:
        raise MeasurementError(f"slow tail current is {slow_tail:g}, not positive")
    if fast_tail < MIN_MODE_RATIO * slow_tail:
        raise MeasurementError(
            f"fast tail {fast_tail:g} is not {MIN_MODE_RATIO:g} times the slow tail {slow_tail:g}, "
            "so the references give no two modes")

    tail_error, drain = 0.0, 0.0
    for index, level in enumerate(levels):
        drain = max(drain, level.drain / iref * 100)
        if index in (slow, fast):
            continue
        nearer = min(abs(level.tail - slow_tail) / slow_tail, abs(level.tail - fast_tail) / fast_tail)
        tail_error = max(tail_error, nearer * 100)
    return tail_error, drain


def mode_level_figures(folder):
    hold = logged_value(folder, "hold_s")
    ramp = logged_value(folder, "ramp_s")
    iref = logged_value(folder, "iref_a")
    vdd = logged_value(folder, "vdd_v")
    data = read_table(folder / WAVEFORMS, [MODE, FAST_GATE, REFERENCE, TAIL, SWITCH_SINK])

    levels = held_levels(data["time"], data[MODE], data[TAIL], data[SWITCH_SINK], hold, vdd)
    tail_error, drain = mode_errors(levels, iref)
    # The fast fingers' gate follows IREF in fast mode and sits at VSS in slow mode.
    drive = data[FAST_GATE] - data[REFERENCE] / 2
    rise, fall = thresholds(data["time"], data[MODE], drive, len(LEVELS) * hold, ramp, vdd)
    return {
        "mode_rise_pct": rise / vdd * 100,
        "mode_fall_pct": fall / vdd * 100,
        "hysteresis_pct": (rise - fall) / vdd * 100,
        "tail_slow_ua": levels[SLOW_LEVEL].tail * 1e6,
        "tail_fast_ua": levels[FAST_LEVEL].tail * 1e6,
        "tail_error_pct": tail_error,
        "iref_drain_pct": drain,
        "mode_error_pct": max(tail_error, drain),
    }


def main(arguments):
    if arguments:
        print("usage: python3 -m pemcas.mode_level", file=sys.stderr)
        return 2
    try:
        figures = mode_level_figures(run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
