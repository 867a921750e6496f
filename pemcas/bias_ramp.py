# =============================================================================
# bias_ramp.py  Supply level at which the bias core starts
# =============================================================================

import sys
from pathlib import Path

import numpy as np

from pemcas.runlog import command, run_folder
from pemcas.settle import sampled_waveform
from pemcas.startup import settled_after
from pemcas.waveform import MeasurementError, finite_array, read_table, same_length

CURRENT_BAND = 0.1
RELEASE_SHARE = 0.5
LEVEL_BAND_V = 5e-3
LEAST_CORE_DROP_V = 5e-3
RAMP_END_TOLERANCE_V = 1e-6

SUPPLY      = "v(vdda)"
ALIVE       = "v(xbias.alive)"
CORE_SOURCE = "v(xbias.pairsource)"
LEVELS      = ("v(vdn)", "v(vcp)", "v(vicm)", "v(vocm)", "v(xbias.tail)")
RUN_TABLE   = "bias_ramp.txt"


# -----------------------------------------------------------------------------
# Core start
# -----------------------------------------------------------------------------

def core_started(supply, alive, core_drop):
    """At each point, whether the hold-off is released and the core current is within 10 % of its end value.

    core_drop is the supply minus the lower end of the PTAT resistor, so it
    scales with the core current whatever the resistor's corner.
    """
    supply = finite_array(supply, "supply")
    alive = finite_array(alive, "alive")
    core_drop = finite_array(core_drop, "core drop")
    same_length(supply, alive, "supply", "alive")
    same_length(supply, core_drop, "supply", "core drop")
    final = core_drop[-1]
    if final < LEAST_CORE_DROP_V:
        raise MeasurementError(
            f"the PTAT resistor drops {final * 1e3:.3g} mV at the end of the run, so the core never started")
    released = alive >= RELEASE_SHARE * supply
    settled = np.abs(core_drop / final - 1.0) <= CURRENT_BAND
    return released & settled


def core_start_supply(time, supply, alive, core_drop):
    """Supply at the first point from which the core stays started to the end of the run."""
    time, supply = sampled_waveform(time, supply)
    started = core_started(supply, alive, core_drop)
    if not started[-1]:
        raise MeasurementError("the core has not started, or its hold-off is still on, at the end of the run")
    stopped = np.flatnonzero(~started)
    first = 0 if stopped.size == 0 else int(stopped[-1]) + 1
    return float(supply[first])


# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

def ramp_end(time, supply):
    """Time at which the supply first reaches its end value, the ramp's breakpoint."""
    time, supply = sampled_waveform(time, supply)
    if supply[-1] <= 0:
        raise MeasurementError(f"supply ends at {supply[-1]} V, not a positive ramp")
    return float(time[np.flatnonzero(supply >= supply[-1] - RAMP_END_TOLERANCE_V)[0]])


def levels_after_ramp(time, supply, levels):
    """Time from the ramp's end until every level stays within 5 mV of its end value, and the slowest level.

    A level that is settled before the ramp ends counts as zero.
    """
    levels = dict(levels)
    if not levels:
        raise MeasurementError("no bias levels")
    end = ramp_end(time, supply)
    slowest = None
    for name, waveform in levels.items():
        waveform = finite_array(waveform, name)
        settled = settled_after(time, waveform, waveform[-1], LEVEL_BAND_V)
        delay = max(settled - end, 0.0)
        if slowest is None or delay > slowest[0]:
            slowest = (delay, name)
    return slowest


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bias_ramp_figures(folder):
    data = read_table(Path(folder) / RUN_TABLE, [SUPPLY, ALIVE, CORE_SOURCE, *LEVELS])
    time, supply = data["time"], data[SUPPLY]
    start_v = core_start_supply(time, supply, data[ALIVE], supply - data[CORE_SOURCE])
    delay, slowest = levels_after_ramp(time, supply, {name: data[name] for name in LEVELS})
    return {"core_start_v": start_v, "levels_after_ramp_us": delay * 1e6}, slowest


def bias_ramp_bench(folder):
    figures, slowest = bias_ramp_figures(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"slowest level {slowest}")


def main(arguments):
    return command("pemcas.bias_ramp", {"bias_ramp": bias_ramp_bench}, arguments,
                   lambda handler: handler(run_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
