# =============================================================================
# datasheet.py  Typical curves of the datasheet from signoff runs
# =============================================================================

import argparse
import shlex
import subprocess
import sys
from functools import partial
from pathlib import Path
from typing import NamedTuple

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy as np

from pemcas.crossings import configuration
from pemcas.loop import phase_margin
from pemcas.noise import density_at
from pemcas.post import OUTPUTS, SUPPLY, SWING_MIN_GAIN_DB, VOCM, logged_values, swing_sweep
from pemcas.post_loop import NOISE_AT_HZ, NOISE_FILE, booster_loop, common_mode_loop, differential_loop
from pemcas.settle import settle
from pemcas.swing import incremental_gain, swing
from pemcas.waveform import MeasurementError, finite_array, read_table

ROOT = Path(__file__).resolve().parent.parent

NETLISTS      = "core and CMFB extracted, tail and bias schematic"
EXTRACTED     = ("pemcas_core", "pemcas_cmfb")
TYPICAL_BENCH = ("settle", "gain", "loop", "swing", "startup", "noise", "model")
VALUE_OPTIONS = ("-D", "-j", "--out", "--corner", "--samples", "--at", "--seed")

MODES  = (("fast_1", "fast"), ("fast_0", "slow"))
# the model bench's two stage runs, in fast mode
MODEL_STAGES = (("transistors", "stage_transistor"), ("model", "stage_model"))

COLORS = {"fast": "C0", "slow": "C1", "transistors": "C0", "model": "C3"}
RAMPS = (("ramp_us_1", "1 us ramp"), ("ramp_us_100", "100 us ramp"))
LOOPS = {
    "dm":     differential_loop,
    "cm":     common_mode_loop,
    "boostp": partial(booster_loop, booster="boostp"),
    "boostn": partial(booster_loop, booster="boostn"),
}

FIGURE_IN       = (6.0, 3.5)
DPI             = 100
NOTE_POINTS     = 5.5
STEP_LEAD_S     = 20e-9
STEP_SHOWN_NS   = 150.0
SETTLE_BAND_PCT = 0.1
NOISE_MAX_NV    = 12.0
GAIN_MIN_DB     = 60.0


class Run(NamedTuple):
    command: str
    config: Path
    benches: tuple
    corner: str
    folder: Path


class Step(NamedTuple):
    time_ns: np.ndarray
    output_v: np.ndarray
    final_v: float
    settle_ns: float


class Loop(NamedTuple):
    frequency: np.ndarray
    magnitude_db: np.ndarray
    phase_deg: np.ndarray
    ugf_hz: float
    pm_deg: float


# =============================================================================
# Runs
# =============================================================================

def parse_run(command):
    """Configuration, benches, corner and output folder of one signoff sim command."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"]:
        raise MeasurementError(f"{command!r} is not a signoff sim command")

    options, positional, index = {}, [], 2
    while index < len(words):
        word = words[index]
        name, equals, value = word.partition("=")
        if name in VALUE_OPTIONS:
            if not equals:
                index += 1
                if index == len(words):
                    raise MeasurementError(f"{command!r}: {name} has no value")
                value = words[index]
            options[name] = value
        elif word == "--schematic":
            raise MeasurementError(f"{command!r} runs the schematics, not the extracted core and CMFB")
        elif word.startswith("-"):
            raise MeasurementError(f"{command!r}: unknown option {word}")
        else:
            positional.append(word)
        index += 1

    # The curves are labelled with one corner's conditions, which --at would change.
    if "--at" in options:
        raise MeasurementError(f"{command!r} moves the corner's conditions with --at")
    for name in ("--corner", "--out"):
        if name not in options:
            raise MeasurementError(f"{command!r} has no {name}")
    if "," in options["--corner"]:
        raise MeasurementError(f"{command!r} runs more than one corner")
    if len(positional) < 2:
        raise MeasurementError(f"{command!r} names no configuration and bench")
    return Run(command, Path(positional[0]), tuple(positional[1:]), options["--corner"], Path(options["--out"]))


def check_extracted(run, root=ROOT):
    """The run simulated the core and the CMFB amplifier from their layouts."""
    folder = Path(root) / run.folder
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found, which `make datasheet` makes")
    netlists = folder / "netlists"
    for cell in EXTRACTED:
        if not (netlists / f"{cell}.spice").is_file():
            raise MeasurementError(f"{netlists} has no extracted {cell}, so the run is not the one the curves name")


def point_folder(run, bench, point, root=ROOT):
    if bench not in run.benches:
        raise MeasurementError(f"{run.command!r} does not run the {bench} bench")
    folder = Path(root) / run.folder / "spec" / bench / f"{run.corner}_{point}"
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found, which `make datasheet` makes")
    return folder


def corner_words(run, root=ROOT):
    """The corner's name and conditions, as in 'tt (tt, 1.2 V, 27 C)'."""
    for corner in configuration(Path(root) / run.config, root)["corner"]:
        if corner["name"] == run.corner:
            return f"{run.corner} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
    raise MeasurementError(f"{run.config} has no corner {run.corner}")


def describe_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# =============================================================================
# Curves
# =============================================================================

def bode(response):
    """Magnitude in dB and phase in degrees, unwrapped from the first point."""
    response = finite_array(response, "response", complex_ok=True)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response is 0 at some frequency")
    return 20 * np.log10(magnitude), np.degrees(np.unwrap(np.angle(response)))


def step_response(folder):
    """Both steps of the settle bench, timed from their source edges."""
    timing = logged_values(folder, ["edge_first_s", "end_first_s", "edge_second_s", "end_second_s"])
    data = read_table(Path(folder) / "settle.txt", list(OUTPUTS))
    time, output = data["time"], data[OUTPUTS[0]] - data[OUTPUTS[1]]

    steps = []
    for edge, end in ((timing["edge_first_s"], timing["end_first_s"]),
                      (timing["edge_second_s"], timing["end_second_s"])):
        result = settle(time, output, edge, end)
        shown = (time >= edge - STEP_LEAD_S) & (time <= end)
        steps.append(Step((time[shown] - edge) * 1e9, output[shown], result.final, result.settle_s * 1e9))
    return steps


def open_loop_gain(folder):
    """Frequency, gain in dB and phase in degrees of the gain bench's AC sweep."""
    data = read_table(Path(folder) / "gain.txt", ["gain"])
    magnitude, phase = bode(data["gain"])
    return data["frequency"], magnitude, phase


def loop_response(folder, loop):
    frequency, gain = LOOPS[loop](folder)
    margin = phase_margin(frequency, gain)
    magnitude, phase = bode(gain)
    return Loop(frequency, magnitude, phase, margin.ugf_hz, margin.pm_deg)


def gain_against_output(folder):
    """Differential output, incremental gain in dB and the swing at the specification's gain."""
    input_diff, output, _ = swing_sweep(folder)
    slope = np.abs(incremental_gain(input_diff, output))
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(slope)
    return output, gain_db, swing(input_diff, output, SWING_MIN_GAIN_DB)


def startup_waveforms(folder):
    """Time in us, supply, output common mode and VOCM of a supply-ramp run."""
    data = read_table(Path(folder) / "startup.txt", [SUPPLY, *OUTPUTS, VOCM])
    output_cm = (data[OUTPUTS[0]] + data[OUTPUTS[1]]) / 2
    return data["time"] * 1e6, data[SUPPLY], output_cm, data[VOCM]


def noise_density(folder):
    """Frequency, input-referred density in nV/rtHz and its value at 1 MHz."""
    table = read_table(Path(folder) / NOISE_FILE, ["inoise_spectrum"])
    at = density_at(table["frequency"], table["inoise_spectrum"], NOISE_AT_HZ)
    return table["frequency"], table["inoise_spectrum"] * 1e9, at * 1e9


def collect(typical, swing_run, root=ROOT):
    """Every curve of the datasheet, read before any figure is drawn."""
    for run in (typical, swing_run):
        check_extracted(run, root)
    at = partial(point_folder, typical, root=root)
    return {
        "step":    {label: step_response(at("settle", point)) for point, label in MODES},
        "open":    {label: open_loop_gain(at("gain", point)) for point, label in MODES},
        "loops":   {loop: {label: loop_response(at("loop", point), loop) for point, label in MODES} for loop in LOOPS},
        "swing":   {(run.corner, label): gain_against_output(point_folder(run, "swing", point, root))
                    for run in (typical, swing_run) for point, label in MODES},
        "startup": {label: startup_waveforms(at("startup", point)) for point, label in RAMPS},
        "noise":   noise_density(at("noise", "fast_1")),
        "model":   {label: step_response(at("model", "fast_1") / stage) for label, stage in MODEL_STAGES},
    }


# =============================================================================
# Figures
# =============================================================================

def note_lines(runs, commit, root=ROOT):
    corners = " and ".join(corner_words(run, root) for run in runs)
    noun = "corners" if len(runs) > 1 else "corner"
    return [run.command for run in runs] + [f"commit {commit}, {noun} {corners}, {NETLISTS}"]


def new_figure(rows=1, columns=1, sharex=False):
    figure, axes = pyplot.subplots(rows, columns, figsize=FIGURE_IN, dpi=DPI, sharex=sharex, squeeze=False)
    for axis in axes.flat:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    return figure, axes


def finish(figure, title, lines, path):
    figure.suptitle(title, fontsize=9)
    note_height = 0.025 * len(lines) + 0.02
    figure.tight_layout(rect=(0, note_height, 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=NOTE_POINTS, va="bottom")
    figure.savefig(path)
    pyplot.close(figure)


def label_axes(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)


def legend(axis, **options):
    axis.legend(fontsize=6.5, **options)


def step_figure(steps, lines, path, title="Step response of the gain-of-two stage, 0.25 V differential output step"):
    figure, axes = new_figure(1, 2)
    output_axis, error_axis = axes[0]
    for label, mode_steps in steps.items():
        for step, style in zip(mode_steps, ("-", "--")):
            sign = "rising" if step.final_v > 0 else "falling"
            output_axis.plot(step.time_ns, step.output_v, style, color=COLORS[label], linewidth=1,
                             label=f"{label}, {sign}")
            after = step.time_ns >= 0
            error = 100 * np.abs(step.output_v[after] - step.final_v) / abs(step.final_v)
            error_axis.semilogy(step.time_ns[after], error, style, color=COLORS[label], linewidth=1,
                                label=f"{label}, {sign}, {step.settle_ns:.1f} ns")
    error_axis.axhline(SETTLE_BAND_PCT, color="k", linewidth=0.8, linestyle=":")
    output_axis.set_xlim(-STEP_LEAD_S * 1e9, STEP_SHOWN_NS)
    error_axis.set_xlim(0, STEP_SHOWN_NS)
    error_axis.set_ylim(1e-3, 200)
    label_axes(output_axis, "time from the source edge (ns)", "differential output (V)")
    label_axes(error_axis, "time from the source edge (ns)", "error from final value (%)")
    legend(output_axis, loc="center right")
    legend(error_axis, loc="upper right", title="settling to 0.1 %", title_fontsize=6.5)
    finish(figure, title, lines, path)


def open_loop_figure(curves, lines, path):
    figure, axes = new_figure(2, 1, sharex=True)
    magnitude_axis, phase_axis = axes[0][0], axes[1][0]
    for label, (frequency, magnitude, phase) in curves.items():
        magnitude_axis.semilogx(frequency, magnitude, linewidth=1, label=f"{label}, {magnitude[0]:.1f} dB")
        phase_axis.semilogx(frequency, phase, linewidth=1)
    magnitude_axis.axhline(GAIN_MIN_DB, color="k", linewidth=0.8, linestyle=":", label=f"{GAIN_MIN_DB:g} dB")
    magnitude_axis.set_ylim(GAIN_MIN_DB - 10, 90)
    magnitude_axis.set_ylabel("gain (dB)", fontsize=8)
    label_axes(phase_axis, "frequency (Hz)", "phase (deg)")
    legend(magnitude_axis, loc="lower right", ncols=3)
    finish(figure, "Open-loop differential gain in the amplify state, over the gain bench's sweep", lines, path)


def loop_figure(loops, title, lines, path):
    """loops maps a label to a loop and its colour and line style."""
    figure, axes = new_figure(2, 1, sharex=True)
    magnitude_axis, phase_axis = axes[0][0], axes[1][0]
    for label, (loop, color, style) in loops.items():
        text = f"{label}, {loop.ugf_hz / 1e6:.1f} MHz, PM {loop.pm_deg:.1f} deg"
        magnitude_axis.semilogx(loop.frequency, loop.magnitude_db, style, color=color, linewidth=1, label=text)
        phase_axis.semilogx(loop.frequency, loop.phase_deg, style, color=color, linewidth=1)
    magnitude_axis.axhline(0, color="k", linewidth=0.6)
    phase_axis.axhline(-180, color="k", linewidth=0.6)
    magnitude_axis.set_ylabel("loop gain (dB)", fontsize=8)
    label_axes(phase_axis, "frequency (Hz)", "phase (deg)")
    legend(magnitude_axis, loc="lower left")
    finish(figure, title, lines, path)


def swing_figure(curves, lines, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    styles = {}
    for (corner, label), (output, gain_db, result) in curves.items():
        style = styles.setdefault(corner, ("-", "--")[len(styles) % 2])
        axis.plot(output, gain_db, style, color=COLORS[label], linewidth=1,
                  label=f"{corner} {label}, {result.swing_vpp:.3f} Vpp above {SWING_MIN_GAIN_DB:g} dB")
    axis.axhline(SWING_MIN_GAIN_DB, color="k", linewidth=0.8, linestyle=":")
    axis.set_ylim(30, 90)
    axis.set_xlim(-0.8, 0.8)
    label_axes(axis, "differential output (V)", "incremental gain (dB)")
    legend(axis, loc="lower center")
    finish(figure, "Gain against differential output at the nominal output common mode", lines, path)


def startup_figure(ramps, lines, path):
    figure, axes = new_figure(1, 2)
    for axis, (label, (time_us, supply, output_cm, vocm)) in zip(axes[0], ramps.items()):
        axis.plot(time_us, supply, linewidth=1, label="VDD")
        axis.plot(time_us, output_cm, linewidth=1, label="output common mode")
        axis.plot(time_us, vocm, linewidth=1, linestyle="--", label="VOCM")
        axis.set_title(label, fontsize=8)
        label_axes(axis, "time (us)", "voltage (V)")
    legend(axes[0][0], loc="lower right")
    finish(figure, "Start-up under a supply ramp from 0 V, stage held in reset, fast mode", lines, path)


def noise_figure(noise, lines, path):
    frequency, density, at = noise
    figure, axes = new_figure()
    axis = axes[0][0]
    axis.loglog(frequency, density, linewidth=1, label="fast mode, from .noise")
    axis.plot([NOISE_AT_HZ], [at], "o", markersize=4, label=f"{at:.2f} nV/rtHz at 1 MHz")
    axis.axhline(NOISE_MAX_NV, color="k", linewidth=0.8, linestyle=":", label=f"{NOISE_MAX_NV:g} nV/rtHz")
    label_axes(axis, "frequency (Hz)", "input-referred noise (nV/rtHz)")
    legend(axis, loc="upper right")
    finish(figure, "Input-referred noise density in the amplify state", lines, path)


def draw(curves, typical, swing_run, commit, output, root=ROOT):
    output = Path(output)
    if not output.is_dir():
        raise MeasurementError(f"{output}: folder not found")
    lines = note_lines([typical], commit, root)
    loops = {name: {label: (loop, COLORS[label], "-") for label, loop in modes.items()}
             for name, modes in curves["loops"].items()}
    boosters = {f"{side} {label}": (loop, COLORS[label], style)
                for booster, side, style in (("boostp", "INP side", "-"), ("boostn", "INN side", "--"))
                for label, loop in curves["loops"][booster].items()}

    step_figure(curves["step"], lines, output / "step_response.png")
    open_loop_figure(curves["open"], lines, output / "open_loop_gain.png")
    loop_figure(loops["dm"], "Differential loop gain in the gain-of-two stage", lines, output / "loop_dm.png")
    loop_figure(loops["cm"], "Common-mode loop gain in the gain-of-two stage", lines, output / "loop_cm.png")
    loop_figure(boosters, "Booster loop gains at the NMOS cascode gates", lines, output / "loop_booster.png")
    swing_figure(curves["swing"], note_lines([typical, swing_run], commit, root), output / "gain_output.png")
    startup_figure(curves["startup"], lines, output / "startup.png")
    noise_figure(curves["noise"], lines, output / "noise.png")
    step_figure(curves["model"], lines, output / "model_step.png",
                "Fast-mode step of the gain-of-two stage, transistors and fitted model")


# =============================================================================
# Command line
# =============================================================================

def main(arguments, root=ROOT):
    parser = argparse.ArgumentParser(prog="python3 -m pemcas.datasheet")
    parser.add_argument("--typical", required=True, help="signoff sim command of the typical run")
    parser.add_argument("--swing", required=True, help="signoff sim command of the swing run")
    parser.add_argument("--commit", help="commit of the runs, git describe by default")
    parser.add_argument("output", help="folder for the PNGs")
    options = parser.parse_args(arguments)
    try:
        typical, swing_run = parse_run(options.typical), parse_run(options.swing)
        missing = [bench for bench in TYPICAL_BENCH if bench not in typical.benches]
        if missing:
            raise MeasurementError(f"{typical.command!r} does not run {', '.join(missing)}")
        commit = options.commit or describe_commit()
        draw(collect(typical, swing_run, root), typical, swing_run, commit, options.output, root)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
