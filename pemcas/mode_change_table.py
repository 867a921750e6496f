# =============================================================================
# mode_change_table.py  Table of the MODE change runs
# =============================================================================

import re
import sys
from pathlib import Path

from pemcas.crossings import commit_of
from pemcas.mode_change import BIAS_NODES
from pemcas.runlog import LOG_FILE, logged_value
from pemcas.waveform import MeasurementError, finite_number

CONFIG    = "records/pemcas_records.toml"
BENCH     = "mode_change"
POST_LOG  = "post.log"
CHANGES   = {0: ("slow to fast", "fast"), 1: ("fast to slow", "slow")}
FIGURES   = ["recovery_us", "cycles_lost", "first_error_pct", "cut_error_pct", "steady_settle_ns"]
STEADY    = ["steady_up_v", "steady_down_v", "before_up_v", "before_down_v"]
NODE_TIME = [f"{name}_settle_us" for name in BIAS_NODES]
NODE_STATE = [f"{name}_{when}_v" for name in BIAS_NODES for when in ("before", "after")]
TIMING    = ["mode_edge_s", "first_edge_s", "cycle_s", "amplify_s", "cycle_count"]
CPU_LINE  = r"(?m)^Total analysis time \(seconds\) = (\S+)$"


# =============================================================================
# Run folders
# =============================================================================

def printed_figures(path, names):
    """The figures that the post script printed, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        if len(found) != 1:
            raise MeasurementError(f"{path} prints {name} {len(found)} times, not once")
        figures[name] = finite_number(found[0], f"{name} in {path}")
    return figures


def cpu_seconds(folder):
    path = Path(folder) / LOG_FILE
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = re.findall(CPU_LINE, path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasurementError(f"{path} prints the analysis time {len(found)} times, not once")
    return finite_number(found[0], f"analysis time in {path}")


def corner_runs(runs, corner):
    """The run of each starting mode at one corner, by the start_fast that its deck printed."""
    bench = Path(runs) / corner / "spec" / BENCH
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no runs of {BENCH} at {corner}")
    found = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        if not folder.name.startswith(f"{corner}_"):
            raise MeasurementError(f"{folder} is not a run at {corner}")
        start = logged_value(folder, "start_fast_mode")
        if start not in CHANGES or start in found:
            raise MeasurementError(f"{folder}: start_fast_mode {start:g} is not a new 0 or 1")
        figures = printed_figures(folder / POST_LOG, FIGURES + STEADY + NODE_TIME + NODE_STATE)
        timing = tuple(logged_value(folder, name) for name in TIMING)
        found[int(start)] = {**figures, "cpu_s": cpu_seconds(folder), "timing": timing}
    if sorted(found) != sorted(CHANGES):
        raise MeasurementError(f"{bench} holds runs starting in modes {sorted(found)}, not both")
    return found


# =============================================================================
# Document
# =============================================================================

def state_lines(corner, results):
    """The state that each change reaches against the run that starts in that mode."""
    lines = []
    for start, (_, reached) in CHANGES.items():
        after, reference = results[start], results[1 - start]
        output = [(after[f"steady_{sign}_v"] - reference[f"before_{sign}_v"]) * 1e6 for sign in ("up", "down")]
        nodes = [(after[f"{name}_after_v"] - reference[f"{name}_before_v"]) * 1e3 for name in BIAS_NODES]
        lines.append(f"| {corner} | {reached} | " + " | ".join(f"{value:+.0f}" for value in output) + " | "
                     + " | ".join(f"{value:+.3f}" for value in nodes) + " |")
    return lines


def document(runs, corners, commit):
    if not corners:
        raise MeasurementError("no corner named")
    recovery, nodes, states, cpu, timings = [], [], [], [], set()
    for corner in corners:
        results = corner_runs(runs, corner)
        timings.update(figures["timing"] for figures in results.values())
        for start, (change, _) in CHANGES.items():
            figures = results[start]
            recovery.append(f"| {corner} | {change} | {figures['recovery_us']:.3f} | {figures['cycles_lost']:.0f} "
                            f"| {figures['first_error_pct']:+.4f} | {figures['cut_error_pct']:+.3f} "
                            f"| {figures['steady_settle_ns']:.1f} |")
            nodes.append(f"| {corner} | {change} | "
                         + " | ".join(f"{figures[name]:.3f}" for name in NODE_TIME) + " |")
            cpu.append(figures["cpu_s"])
        states += state_lines(corner, results)

    if len(timings) != 1:
        raise MeasurementError(f"the runs differ in their timing: {sorted(timings)}")
    edge, first_edge, cycle, amplify, count = timings.pop()
    before = round((edge - first_edge - amplify / 2) / cycle)
    after = round(count) - before - 1
    cut_rest = (first_edge + before * cycle + amplify - edge) * 1e6

    command = f"signoff sim {CONFIG} {BENCH} --corner CORNER --samples 0 -j 2 --out {runs}/CORNER"
    node_heads = " | ".join(name.upper() for name in BIAS_NODES)
    rule = "|---" * (2 + len(BIAS_NODES)) + "|"
    text = [
        "# MODE change recovery",
        "",
        f"This file is generated by `python3 -m pemcas.mode_change_table` from the runs of `make mode-change`. "
        f"Each corner below ran `{command}` at commit {commit}.",
        "",
        f"The gain-of-two stage runs cycles of {cycle * 1e9:.0f} ns with {amplify * 1e9:.0f} ns amplify phases, "
        "and the source steps by +62.5 mV per side in one cycle and -62.5 mV in the next. MODE changes with a "
        f"1 ns edge {(edge - first_edge - before * cycle) * 1e9:.0f} ns into amplify phase {before + 1}, "
        f"and {after} cycles follow. A phase is right when it settles to 0.1% of its own final value "
        "before the last 20 ns and its final value, the mean over those 20 ns, lies within 0.1% of the steady "
        "value of its sign, which the last three cycles of that sign set.",
        "",
        "## Recovery",
        "",
        "The recovery runs from the MODE edge to the end of the first phase from which on every phase is right, "
        f"so a change that disturbs nothing reads {cut_rest:.3f} us, the rest of the phase that it cuts, and one "
        f"that spoils only that phase reads {cut_rest + cycle * 1e6:.3f} us. Phases lost counts the wrong phases from the cut one on. "
        "The errors are those of the cut phase and of the first phase that starts after the edge, against "
        "the steady value. Settling is the longest of the last six phases.",
        "",
        "| Corner | Change | Recovery (us) | Phases lost | First error (%) | Cut phase error (%) | Settling (ns) |",
        "|---|---|---|---|---|---|---|",
        *recovery,
        "",
        "## Bias nodes",
        "",
        "Each time runs from the MODE edge to the end of the first amplify phase from which on the node, taken "
        "as its mean over the last 20 ns of each phase, stays within 1 mV of its steady value. The clocks move "
        "TAIL, VCMFB and VICM by more than 1 mV within a cycle, so every node is taken at the ends of the "
        "phases and the times come in steps of one cycle, "
        f"{cycle * 1e6:.3f} us.",
        "",
        f"| Corner | Change | {node_heads} |",
        rule,
        *nodes,
        "",
        "## State after the change",
        "",
        "The steady state that each change reaches is compared with the cycles before the edge of the run "
        "that starts in the mode reached, output in uV and bias nodes in mV.",
        "",
        f"| Corner | Mode reached | Output up | Output down | {node_heads} |",
        "|---" * (4 + len(BIAS_NODES)) + "|",
        *states,
        "",
        f"Each run took {min(cpu):.0f} to {max(cpu):.0f} s by ngspice's own analysis timer, one core a run.",
        "",
    ]
    return "\n".join(text)


# =============================================================================
# Command line
# =============================================================================

USAGE = "usage: python3 -m pemcas.mode_change_table RUNS OUTPUT CORNER..."


def main(arguments):
    if len(arguments) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    runs, output, *corners = arguments
    try:
        text = document(runs, corners, commit_of())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
