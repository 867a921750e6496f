# =============================================================================
# plot.py  Step response plot of the gain-of-two stage
# =============================================================================

import sys
from pathlib import Path

from pemcas.post import logged_values
from pemcas.runlog import command
from pemcas.waveform import read_table

MODES = {"tt_fast_1": "fast mode", "tt_fast_0": "slow mode"}


def load_runs(folder):
    runs = {}
    for name, label in MODES.items():
        run = Path(folder) / name
        data = read_table(run / "settle.txt", ["v(outp)", "v(outn)"])
        edge = logged_values(run, ["edge_first_s"])["edge_first_s"]
        runs[label] = ((data["time"] - edge) * 1e9, data["v(outp)"] - data["v(outn)"])
    return runs


def plot(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, (time_ns, output_v) in runs.items():
        axes.plot(time_ns, output_v, label=label, linewidth=1.2)
    axes.set_xlim(-20, 200)
    axes.set_xlabel("time from the source edge (ns)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("Gain-of-two stage, tt, 1.2 V, 27 C, core and CMFB extracted")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m pemcas.plot SPEC_SETTLE_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    return command("pemcas.plot", {"plot": None}, ["plot"], lambda _: plot(load_runs(arguments[0]), arguments[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
