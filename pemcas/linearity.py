# =============================================================================
# linearity.py  Long linearity record of the stage on the model
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pemcas import model_bench
from pemcas.waveform import MeasurementError, finite_array, read_table

# clocking of the record
# The amplify phase is cut to 200 ns, eight times the model's fast settling at
# every corner, so that the record stays short.
RESET_S = 100e-9
AMPLIFY_S = 200e-9
EDGE_S = 1e-9
CLOCK_EDGE_S = 0.2e-9
GAP_S = 5e-9
FINAL_WINDOW_S = 10e-9

# sine record, coherent: CYCLES periods in SAMPLES amplify phases
SAMPLES = 256
CYCLES = 13
SINE_OUTPUT_V = 0.3

# amplitude sweep up to past the model's swing limit
SWEEP_POINTS = 49
SWEEP_OUTPUT_V = 0.6

HARMONICS = range(2, 10)

# figures of the record table, with their headings
TABLE_FIGURES = [
    ("thd_db", "THD, 0.6 Vpp sine (dB)"),
    ("sfdr_db", "SFDR, 0.6 Vpp sine (dB)"),
    ("sine_gain", "gain of the sine's best line"),
    ("sweep_inner_deviation_mv", "largest deviation within 0.6 Vpp (mV)"),
    ("sweep_deviation_mv", "largest deviation within 1.2 Vpp (mV)"),
]


# =============================================================================
# Figures
# =============================================================================

def phase_finals(time, value, ends, window=FINAL_WINDOW_S):
    """Mean of value over the window before each end of an amplify phase."""
    time = finite_array(time, "time")
    value = finite_array(value, "value")
    ends = finite_array(ends, "ends")
    if ends[0] - window < time[0] or ends[-1] > time[-1]:
        raise MeasurementError("an amplify phase lies outside the data")
    finals = []
    for end in ends:
        inside = (time >= end - window) & (time <= end)
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"fewer than 3 samples before {end:g} s")
        finals.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(finals)


def harmonic_bin(order, cycles, samples):
    """Bin of a harmonic after aliasing into the first Nyquist zone."""
    frequency = (order * cycles) % samples
    return min(frequency, samples - frequency)


def spectrum_figures(samples, cycles):
    """THD and SFDR in dB of a coherently sampled sine."""
    samples = finite_array(samples, "samples")
    count = samples.size
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not coherent")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    if signal <= 0:
        raise MeasurementError("no signal in the sine's bin")
    bins = {harmonic_bin(order, cycles, count) for order in HARMONICS} - {0, cycles}
    distortion = sum(power[index] for index in bins)
    spurs = np.delete(power, [0, cycles])
    thd_db = 10 * math.log10(max(distortion, 1e-300) / signal)
    sfdr_db = 10 * math.log10(signal / max(spurs.max(), 1e-300))
    return thd_db, sfdr_db


def line_figures(inputs, outputs):
    """Gain of the best straight line and the largest deviation from it."""
    inputs = finite_array(inputs, "inputs")
    outputs = finite_array(outputs, "outputs")
    if inputs.size != outputs.size or inputs.size < 3:
        raise MeasurementError("the sweep needs at least 3 points of input and output")
    slope, offset = np.polyfit(inputs, outputs, 1)
    deviation = outputs - (slope * inputs + offset)
    return slope, float(np.max(np.abs(deviation)))


# =============================================================================
# Record deck
# =============================================================================

def levels():
    """Differential input of each amplify phase: the sine, then the sweep."""
    index = np.arange(SAMPLES)
    sine = SINE_OUTPUT_V / 2 * np.sin(2 * np.pi * CYCLES * index / SAMPLES)
    sweep = np.linspace(-SWEEP_OUTPUT_V, SWEEP_OUTPUT_V, SWEEP_POINTS) / 2
    return np.concatenate((sine, sweep))


def pwl(points):
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def record_deck(header, card, stage, inputs, vdd, fast):
    """A deck that resets, then amplifies each input, as the stage is clocked."""
    period = RESET_S + AMPLIFY_S
    mid = vdd / 2
    source_p, source_n = [(0.0, mid)], [(0.0, mid)]
    reset, reset_bar, ends = [(0.0, vdd)], [(0.0, 0.0)], []
    for index, level in enumerate(inputs):
        start = index * period
        release = start + RESET_S
        edge = release + GAP_S
        end = start + period

        # the source returns to mid-supply only once the next reset has begun
        for points, sign in ((source_p, 1), (source_n, -1)):
            points += [(edge, mid), (edge + EDGE_S, mid + sign * level / 2),
                       (end + GAP_S, mid + sign * level / 2), (end + GAP_S + EDGE_S, mid)]
        reset += [(release, vdd), (release + CLOCK_EDGE_S, 0.0), (end, 0.0), (end + CLOCK_EDGE_S, vdd)]
        reset_bar += [(release, 0.0), (release + CLOCK_EDGE_S, vdd), (end, vdd), (end + CLOCK_EDGE_S, 0.0)]
        ends.append(end)
    stop = len(inputs) * period + RESET_S

    lines = [
        "* linearity record of the gain-of-two stage on the model",
        f".include {header}",
        f".include {card}",
        f".include {stage}",
        "vdda   vdda  0  {vdd}",
        "iref   vdda  iref 10u",
        "rir    vdda  iref 1meg",
        "cir    vdda  iref 0.5p",
        f"vmode  nmode 0  {fast * vdd:g}",
        "rmode  nmode mode 1k",
        f"vrst   nrst  0  {pwl(reset)}",
        f"vrstb  nrstb 0  {pwl(reset_bar)}",
        "rrst   nrst  rst  100",
        "rrstb  nrstb rstb 100",
        f"vsp    nsp   0  {pwl(source_p)}",
        f"vsn    nsn   0  {pwl(source_n)}",
        "rsp    nsp   sp   500",
        "rsn    nsn   sn   500",
        "xstage vdda 0 sp sn rst rstb iref mode sump sumn sump sumn outp outn outp outn vicm pemcas_stage",
        ".options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8",
        f".tran 0.2n {stop:.6g} 0 0.5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata record.txt v(outp) v(outn)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), np.array(ends)


# =============================================================================
# Command bench
# =============================================================================

def bench():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = os.environ.get("SIGNOFF_VDD")
        fast = os.environ.get("SIGNOFF_FAST")
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header),
                            ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", vdd), ("SIGNOFF_FAST", fast)):
            if not value:
                raise MeasurementError(f"{name} is not set")
        folder = Path(folder)
        vdd = float(vdd)
        fast = int(float(fast))

        # fit at this corner, as the model bench does
        _, card = model_bench.fit_corner(folder, header, netlist)

        # record
        inputs = levels()
        text, ends = record_deck(header, card, model_bench.STAGE, inputs, vdd, fast)
        run = model_bench.run(folder / "record", text)
        data = read_table(run / "record.txt", ["v(outp)", "v(outn)"])
        finals = phase_finals(data["time"], data["v(outp)"] - data["v(outn)"], ends)
        np.savetxt(folder / "finals.txt", np.column_stack((inputs, finals)),
                   header="input_v output_v", comments="")

        thd_db, sfdr_db = spectrum_figures(finals[:SAMPLES], CYCLES)
        gain, sine_deviation = line_figures(inputs[:SAMPLES], finals[:SAMPLES])
        _, sweep_deviation = line_figures(inputs[SAMPLES:], finals[SAMPLES:])
        inside = np.abs(inputs[SAMPLES:]) * 2 <= SINE_OUTPUT_V + 1e-12
        _, inner_deviation = line_figures(inputs[SAMPLES:][inside], finals[SAMPLES:][inside])
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sine_output_vpp = {2 * SINE_OUTPUT_V:.6g}")
    print(f"thd_db = {thd_db:.6g}")
    print(f"sfdr_db = {sfdr_db:.6g}")
    print(f"sine_gain = {gain:.6g}")
    print(f"sine_deviation_mv = {sine_deviation * 1e3:.6g}")
    print(f"sweep_output_vpp = {2 * SWEEP_OUTPUT_V:.6g}")
    print(f"sweep_inner_deviation_mv = {inner_deviation * 1e3:.6g}")
    print(f"sweep_deviation_mv = {sweep_deviation * 1e3:.6g}")
    return 0



# =============================================================================
# Record table
# =============================================================================

def record_figures(path):
    """The figures that one record printed into its command log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    figures = {}
    for name, _ in TABLE_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise MeasurementError(f"{path} prints {name} {len(found)} times, expected once")
        figures[name] = float(found[0])
    return figures


def table(runs, output, corners, command, commit):
    rows = []
    for corner in corners:
        logs = sorted(Path(runs, corner, "spec", "linearity").glob("*/command.log"))
        if len(logs) != 1:
            raise MeasurementError(f"{runs}/{corner}: {len(logs)} linearity runs, expected 1")
        figures = record_figures(logs[0])
        rows.append(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name, _ in TABLE_FIGURES) + " |")
    text = [
        "# Linearity record on the model",
        "",
        f"This file is generated by `python3 -m pemcas.linearity table` from the runs of `make linearity`. "
        f"Each corner ran `{command}` at commit {commit}, in fast mode, with pemcas_core and pemcas_cmfb "
        "extracted and pemcas_tail and pemcas_bias schematic in the block runs that the model is fitted from. "
        f"The stage then ran on the fitted model for {SAMPLES} clock cycles of a coherent sine "
        f"({CYCLES} periods, {2 * SINE_OUTPUT_V:g} Vpp differential at the output) and {SWEEP_POINTS} cycles "
        f"of an amplitude sweep up to {2 * SWEEP_OUTPUT_V:g} Vpp, with a {RESET_S * 1e9:g} ns reset and a "
        f"{AMPLIFY_S * 1e9:g} ns amplify phase. Each output sample is the mean of the last "
        f"{FINAL_WINDOW_S * 1e9:g} ns of its amplify phase.",
        "",
        "The figures of each corner are given in the following table.",
        "",
        "| Corner | " + " | ".join(heading for _, heading in TABLE_FIGURES) + " |",
        "|---|" + "---|" * len(TABLE_FIGURES),
        *rows,
        "",
    ]
    Path(output).write_text("\n".join(text))


def main(arguments):
    try:
        if not arguments:
            return bench()
        if arguments[0] == "table" and len(arguments) >= 6:
            table(arguments[1], arguments[2], arguments[5:], arguments[3], arguments[4])
            return 0
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m pemcas.linearity [table RUNS OUTPUT COMMAND COMMIT CORNER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
