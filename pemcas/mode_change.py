# =============================================================================
# mode_change.py  Recovery of the stage after a MODE change
# =============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from pemcas.runlog import logged_value, run_folder
from pemcas.settle import sampled_waveform, segment, settle
from pemcas.waveform import MeasurementError, finite_number, read_table

WAVEFORMS     = "mode_change.txt"
OUTPUTS       = ("v(outp)", "v(outn)")
BIAS_NODES    = {
    "tail":  "v(xstage.xota.tail)",
    "vdn":   "v(xstage.xota.vdn)",
    "vcmfb": "v(xstage.xota.vcmfb)",
    "vocm":  "v(xstage.xota.vocm)",
    "vicm":  "v(vicm)",
}
TOLERANCE     = 1e-3
FINAL_WINDOW  = 20e-9
BIAS_BAND_V   = 1e-3
STEADY_PHASES = 3

# The last phases of one sign must agree within this share of the band
# that judges recovery, or else the run has not reached its steady state.
AGREEMENT     = 0.25


@dataclass(frozen=True)
class Phase:
    edge: float
    end: float
    sign: int


@dataclass(frozen=True)
class Recovery:
    recovery_s: float
    cycles_lost: int
    first_error: float
    cut_error: float
    steady: dict
    before: dict
    steady_settle_s: float


@dataclass(frozen=True)
class NodeSettle:
    settle_s: float
    steady: dict
    before: dict


# =============================================================================
# Phases
# =============================================================================

def amplify_phases(first_edge, cycle, amplify, count):
    """Amplify phases of the clocked stage, the source stepping up in even cycles and down in odd ones."""
    first_edge = finite_number(first_edge, "first_edge")
    cycle = finite_number(cycle, "cycle")
    amplify = finite_number(amplify, "amplify")
    count = finite_number(count, "count")
    if count != round(count) or count < 1:
        raise MeasurementError(f"cycle count {count} is not a positive whole number")
    if not 0 < amplify < cycle:
        raise MeasurementError(f"amplify phase {amplify} does not fit in the cycle {cycle}")
    return [Phase(first_edge + index * cycle, first_edge + index * cycle + amplify, 1 if index % 2 == 0 else -1)
            for index in range(int(count))]


def window_mean(time, value, end, window=FINAL_WINDOW):
    """Time-weighted mean over the window that ends at end, as the settling final value."""
    window_time, window_value = segment(time, value, end - window, end)
    return float(np.trapezoid(window_value, window_time) / window)


def split_phases(time, phases, mode_edge, steady_phases):
    """The phases before the MODE edge and the judged ones, the phase that the edge cuts first."""
    mode_edge = finite_number(mode_edge, "mode_edge")
    if not phases or phases[0].edge < time[0] or phases[-1].end > time[-1]:
        raise MeasurementError(f"the amplify phases do not lie inside the data {time[0]} to {time[-1]}")
    earlier = [phase for phase in phases if phase.end <= mode_edge]
    judged = [phase for phase in phases if phase.end > mode_edge]
    if len(earlier) < 2:
        raise MeasurementError(f"{len(earlier)} amplify phases before the MODE edge, needs one of each sign")
    if not judged or not judged[0].edge <= mode_edge:
        raise MeasurementError(f"the MODE edge at {mode_edge} falls in no amplify phase")
    later = len(judged) - 1
    if later < 2 * steady_phases + 1:
        raise MeasurementError(
            f"run too short to reach a steady state: {later} amplify phases after the MODE edge, "
            f"needs more than {2 * steady_phases}")
    return earlier, judged


def steady_values(finals, phases, steady_phases, spread_of):
    """Mean of the last phases of each sign, which must agree within spread_of(mean)."""
    steady = {}
    for sign in (1, -1):
        values = np.array([final for final, phase in zip(finals, phases) if phase.sign == sign][-steady_phases:])
        mean = float(values.mean())
        spread = float(np.ptp(values))
        if spread > spread_of(mean):
            raise MeasurementError(
                f"the last {steady_phases} cycles of sign {sign:+d} disagree by {spread:.4g}, "
                f"more than {spread_of(mean):.4g}, so the run has not reached a steady state")
        steady[sign] = mean
    return steady


def last_of_each_sign(finals, phases):
    return {phase.sign: final for final, phase in zip(finals, phases)}


def first_lasting(good):
    """Index from which every entry of good holds, or None when the last one fails."""
    index = len(good)
    while index > 0 and good[index - 1]:
        index -= 1
    return None if index == len(good) else index


# =============================================================================
# Output recovery
# =============================================================================

def phase_settle(time, value, phase, tolerance, window):
    """Settling time of one phase to tolerance of its own final value, or None if it ends outside that band."""
    final = window_mean(time, value, phase.end, window)
    if abs(np.interp(phase.end, time, value) - final) > tolerance * abs(final):
        return None
    return settle(time, value, phase.edge, phase.end, tolerance, window).settle_s


def recovery(time, output, phases, mode_edge, tolerance=TOLERANCE, window=FINAL_WINDOW,
             steady_phases=STEADY_PHASES):
    """Time from the MODE edge to the end of the first amplify phase from which on every phase is right.

    A phase is right when its final value lies within tolerance of the
    steady value of its sign and it settles to tolerance of its own final
    value before its final window. cycles_lost counts the judged phases
    before that one, the phase that the edge cuts included. The errors are
    fractions of the steady value, of the cut phase and of the first phase
    that starts after the edge.
    """
    time, output = sampled_waveform(time, output)
    earlier, judged = split_phases(time, phases, mode_edge, steady_phases)
    if any(phase.end - phase.edge <= window for phase in phases):
        raise MeasurementError(f"an amplify phase is not longer than the final window {window}")

    finals = [window_mean(time, output, phase.end, window) for phase in judged]
    steady = steady_values(finals, judged, steady_phases, lambda mean: AGREEMENT * tolerance * abs(mean))
    before = last_of_each_sign([window_mean(time, output, phase.end, window) for phase in earlier], earlier)
    if any(value == 0.0 for value in steady.values()):
        raise MeasurementError("a steady value is exactly 0, no band can be set")

    good, settle_times = [], []
    for final, phase in zip(finals, judged):
        settle_s = phase_settle(time, output, phase, tolerance, window)
        settled = settle_s is not None and settle_s <= phase.end - phase.edge - window
        good.append(settled and abs(final - steady[phase.sign]) <= tolerance * abs(steady[phase.sign]))
        settle_times.append(settle_s)

    first = first_lasting(good)
    if first is None or first >= len(judged) - 2 * steady_phases:
        raise MeasurementError("run too short to reach a steady state: the last cycles do not settle inside their phases")

    def error(index):
        return (finals[index] - steady[judged[index].sign]) / steady[judged[index].sign]

    return Recovery(
        recovery_s=judged[first].end - mode_edge,
        cycles_lost=first,
        first_error=error(1),
        cut_error=error(0),
        steady=steady,
        before=before,
        steady_settle_s=max(settle_times[-2 * steady_phases:]),
    )


# =============================================================================
# Bias nodes
# =============================================================================

def node_settle(time, value, phases, mode_edge, band=BIAS_BAND_V, window=FINAL_WINDOW,
                steady_phases=STEADY_PHASES):
    """Time from the MODE edge to the end of the first amplify phase from which on the node stays in band.

    The node is taken as its mean over the final window of each amplify
    phase, since the clocks move the bias nodes by more than the band
    within a cycle. Its steady value is that of the last phases of the
    same sign.
    """
    time, value = sampled_waveform(time, value)
    earlier, judged = split_phases(time, phases, mode_edge, steady_phases)
    finals = [window_mean(time, value, phase.end, window) for phase in judged]
    steady = steady_values(finals, judged, steady_phases, lambda mean: AGREEMENT * band)
    before = last_of_each_sign([window_mean(time, value, phase.end, window) for phase in earlier], earlier)
    good = [abs(final - steady[phase.sign]) <= band for final, phase in zip(finals, judged)]
    first = first_lasting(good)
    if first is None:
        raise MeasurementError("the node ends its last phase outside its band")
    return NodeSettle(judged[first].end - mode_edge, steady, before)


# =============================================================================
# Bench
# =============================================================================

def show(name, value):
    print(f"{name} = {value:.6g}")


def bench(folder):
    timing = {name: logged_value(folder, name)
              for name in ("mode_edge_s", "first_edge_s", "cycle_s", "amplify_s", "cycle_count")}
    data = read_table(folder / WAVEFORMS, [*OUTPUTS, *BIAS_NODES.values()])
    time = data["time"]
    phases = amplify_phases(timing["first_edge_s"], timing["cycle_s"], timing["amplify_s"], timing["cycle_count"])
    edge = timing["mode_edge_s"]

    # every figure first, so a failing node leaves no partial list
    result = recovery(time, data[OUTPUTS[0]] - data[OUTPUTS[1]], phases, edge)
    nodes = {name: node_settle(time, data[node], phases, edge) for name, node in BIAS_NODES.items()}

    show("recovery_us", result.recovery_s * 1e6)
    show("cycles_lost", result.cycles_lost)
    show("first_error_pct", result.first_error * 100)
    show("cut_error_pct", result.cut_error * 100)
    show("steady_settle_ns", result.steady_settle_s * 1e9)
    show("steady_up_v", result.steady[1])
    show("steady_down_v", result.steady[-1])
    show("before_up_v", result.before[1])
    show("before_down_v", result.before[-1])
    for name, node in nodes.items():
        show(f"{name}_settle_us", node.settle_s * 1e6)
        show(f"{name}_before_v", node.before[1])
        show(f"{name}_after_v", node.steady[1])


def main(arguments):
    if arguments:
        print("usage: python3 -m pemcas.mode_change, in the run folder that $SIGNOFF_DIR names", file=sys.stderr)
        return 2
    try:
        bench(run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
