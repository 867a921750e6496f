# =============================================================================
# settle_steps.py  Settling against step size, figures and table
# =============================================================================

import re
import sys
from pathlib import Path

from pemcas.runlog import logged_value, run_folder
from pemcas.settle import settle
from pemcas.waveform import MeasurementError, finite_number, read_table

WAVEFORMS   = "settle_steps.txt"
OUTPUTS     = ("v(outp)", "v(outn)")
STEP_COUNT  = 9
POST_LOG    = "post.log"
BENCH       = "settle_steps"
CONFIG      = "records/pemcas_records.toml"
MODES       = {1: "fast", 0: "slow"}
LIMITS_NS   = {1: 50.0, 0: 200.0}
TARGET_STEP = 0.4
UNSETTLED   = "still moving at the end of its phase"


# =============================================================================
# Figures of one run
# =============================================================================

def step_settling(time, output, first_edge, period, amplify, count=STEP_COUNT):
    """Settling time of each cycle's step, or None where the output still moves at the end of its phase."""
    first_edge, period, amplify = (finite_number(value, name) for value, name in
                                   ((first_edge, "first_edge"), (period, "period"), (amplify, "amplify")))
    if not 0 < amplify < period:
        raise MeasurementError(f"amplify phase {amplify:g} s does not fit in the period {period:g} s")
    times = []
    for index in range(count):
        edge = first_edge + index * period
        try:
            times.append(settle(time, output, edge, edge + amplify).settle_s)
        except MeasurementError as error:
            if "at end is outside the band" not in str(error):
                raise
            times.append(None)
    return times


def run_figures(folder):
    folder = Path(folder)
    timing = {name: logged_value(folder, name) for name in ("period_s", "first_edge_s", "amplify_s")}
    steps = [logged_value(folder, f"step{index + 1}_v") for index in range(STEP_COUNT)]
    data = read_table(folder / WAVEFORMS, list(OUTPUTS))
    output = data[OUTPUTS[0]] - data[OUTPUTS[1]]
    times = step_settling(data["time"], output, timing["first_edge_s"], timing["period_s"], timing["amplify_s"])
    return steps, times


def run_bench():
    steps, times = run_figures(run_folder())
    for index, (step, time) in enumerate(zip(steps, times), start=1):
        print(f"step{index}_v = {step:.6g}")
        if time is None:
            print(f"step {index} of {step:g} V is {UNSETTLED}", file=sys.stderr)
        else:
            print(f"settle{index}_ns = {time * 1e9:.6g}")


# =============================================================================
# Table and plot over the runs
# =============================================================================

def printed(path, name):
    """The value printed once under name in a post log, or None where it is not printed."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", path.read_text(errors="replace"))
    if len(found) > 1:
        raise MeasurementError(f"{path} prints {name} {len(found)} times")
    return finite_number(found[0], f"{name} in {path}") if found else None


def corner_results(runs, corner):
    """Step sizes and settling times of each mode's run at one corner."""
    bench = Path(runs) / corner / "spec" / BENCH
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no runs of {BENCH} at {corner}")
    results = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        fast = logged_value(folder, "fast_mode")
        if fast not in MODES or int(fast) in results:
            raise MeasurementError(f"{folder}: mode {fast:g} is not a new 0 or 1")
        log = folder / POST_LOG
        if not log.is_file():
            raise MeasurementError(f"{log}: file not found")
        steps, times = [], []
        for index in range(1, STEP_COUNT + 1):
            step = printed(log, f"step{index}_v")
            if step is None:
                raise MeasurementError(f"{log} prints no step{index}_v")
            time = printed(log, f"settle{index}_ns")
            if time is None and f"step {index} of" not in log.read_text(errors="replace"):
                raise MeasurementError(f"{log} gives neither a settling time nor a reason for step {index}")
            steps.append(step)
            times.append(time)
        results[int(fast)] = (steps, times)
    if sorted(results) != sorted(MODES):
        raise MeasurementError(f"{bench} holds runs in modes {sorted(results)}, not both")
    return results


def holds_to(steps, times, limit_ns, largest=TARGET_STEP):
    """Whether every step up to largest settles within twice limit_ns."""
    chosen = [time for step, time in zip(steps, times) if step <= largest + 1e-9]
    if not chosen:
        raise MeasurementError(f"no step up to {largest:g} V")
    return all(time is not None and time <= 2 * limit_ns for time in chosen)


def cell(time, limit_ns):
    if time is None:
        return "not settled"
    text = f"{time:.1f}"
    return f"**{text}**" if time > 2 * limit_ns else text


def document(results, corners, command, commit):
    heads = [f"{corner} {MODES[fast]}" for corner in corners for fast in MODES]
    steps = results[corners[0]][1][0]
    lines = [
        "# Settling against step size",
        "",
        f"This file is generated by `python3 -m pemcas.settle_steps table` from the runs of `make settle-steps`. "
        f"Each corner ran `{command}` at commit {commit}, with the core and the CMFB amplifier extracted.",
        "",
        "The gain-of-two stage is reset for 100 ns before each step, and the source then steps by a quarter of the "
        "differential output step on each side, positive every time. Settling runs from the source edge to the last "
        "exit from 0.1 % of the final value, the mean of the last 20 ns of the 400 ns phase in fast mode and the "
        "1.6 us phase in slow mode. The settling limits are 50 ns in fast mode and 200 ns in slow mode, and the "
        "design target is twice those limits for steps up to 0.4 V. Times beyond twice the limit are set in bold.",
        "",
        "The settling times in ns are given in the following table.",
        "",
        "| Output step (V) | " + " | ".join(heads) + " |",
        "|---" * (len(heads) + 1) + "|",
    ]
    for index, step in enumerate(steps):
        row = []
        for corner in corners:
            for fast in MODES:
                corner_steps, times = results[corner][fast]
                if abs(corner_steps[index] - step) > 1e-9:
                    raise MeasurementError(f"{corner} {MODES[fast]} has step {corner_steps[index]:g} V, not {step:g} V")
                row.append(cell(times[index], LIMITS_NS[fast]))
        lines.append(f"| {step:.1f} | " + " | ".join(row) + " |")

    met, missed = [], []
    for corner in corners:
        for fast in MODES:
            held = holds_to(*results[corner][fast], LIMITS_NS[fast])
            (met if held else missed).append(f"{corner} {MODES[fast]}")
    lines.append("")
    if missed:
        lines.append(f"Steps up to {TARGET_STEP:g} V settle within twice the limit at {', '.join(met) or 'no point'}, "
                     f"and not at {', '.join(missed)}.")
    else:
        lines.append(f"Steps up to {TARGET_STEP:g} V settle within twice the limit at every point.")
    return "\n".join(lines) + "\n"


def plot(results, corners, output, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for axis, fast in zip(axes, MODES):
        for corner in corners:
            steps, times = results[corner][fast]
            shown = [(step, time) for step, time in zip(steps, times) if time is not None]
            axis.plot([step for step, _ in shown], [time for _, time in shown], marker="o", markersize=3,
                      linewidth=1.2, label=corner)
        axis.axhline(2 * LIMITS_NS[fast], color="gray", linestyle="--", linewidth=0.8, label="twice the limit")
        axis.axvline(TARGET_STEP, color="gray", linestyle=":", linewidth=0.8)
        axis.set_title(f"{MODES[fast]} mode")
        axis.set_xlabel("differential output step (V)")
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylabel("settling to 0.1 % (ns)")
    axes[0].legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, f"make settle-steps, commit {commit}, core and CMFB extracted", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


def table(runs, markdown, png, command, commit, corners):
    if not corners:
        raise MeasurementError("no corner named")
    results = {corner: corner_results(runs, corner) for corner in corners}
    Path(markdown).write_text(document(results, corners, command, commit))
    plot(results, corners, png, commit)


def main(arguments):
    try:
        if arguments == ["run"]:
            run_bench()
        elif len(arguments) >= 6 and arguments[0] == "table":
            table(arguments[1], arguments[2], arguments[3], arguments[4], arguments[5], arguments[6:])
        else:
            print("usage: python3 -m pemcas.settle_steps run | table RUNS OUTPUT.md OUTPUT.png COMMAND COMMIT CORNER...",
                  file=sys.stderr)
            return 2
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
