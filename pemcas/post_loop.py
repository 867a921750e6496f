# =============================================================================
# post_loop.py  Figures of the loop and noise benches
# =============================================================================

import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

from pemcas.loop import loop_gain, phase_margin
from pemcas.noise import density_at
from pemcas.runlog import command, input_cm_error, run_folder
from pemcas.waveform import MeasurementError, read_table

NOISE_AT_HZ     = 1e6

DM_VOLTAGE_FILE = "loop_dm_voltage.txt"
DM_CURRENT_FILE = "loop_dm_current.txt"
CM_VOLTAGE_FILE = "loop_cm_voltage.txt"
CM_CURRENT_FILE = "loop_cm_current.txt"
NOISE_FILE      = "noise.txt"

BOOSTERS        = ("boostp", "boostn")


# =============================================================================
# Loop gain
# =============================================================================

def injection_runs(folder, voltage_file, voltage_names, current_file, current_names):
    voltage = read_table(Path(folder) / voltage_file, voltage_names)
    current = read_table(Path(folder) / current_file, current_names)
    frequency = voltage["frequency"]
    if not np.array_equal(frequency, current["frequency"]):
        raise MeasurementError(f"{voltage_file} and {current_file} have different frequencies")
    return frequency, voltage, current


def differential_loop(folder):
    """Loop gain at the OTA outputs from the antiphase injections."""
    frequency, voltage, current = injection_runs(
        folder,
        DM_VOLTAGE_FILE, ["v(otap)", "v(otan)", "v(outp)", "v(outn)"],
        DM_CURRENT_FILE, ["i(vdap)", "i(vdan)", "i(vdbp)", "i(vdbn)"])
    loop = loop_gain(voltage["v(otap)"] - voltage["v(otan)"],
                     voltage["v(outp)"] - voltage["v(outn)"],
                     current["i(vdap)"] - current["i(vdan)"],
                     current["i(vdbp)"] - current["i(vdbn)"])
    return frequency, loop


def common_mode_loop(folder):
    """Loop gain at VCMFB, CMFB output against the core's load gates."""
    frequency, voltage, current = injection_runs(
        folder,
        CM_VOLTAGE_FILE, ["v(vcmfb)", "v(vcmfb_gate)"],
        CM_CURRENT_FILE, ["i(vcma)", "i(vcmb)"])
    loop = loop_gain(voltage["v(vcmfb)"], voltage["v(vcmfb_gate)"],
                     current["i(vcma)"], current["i(vcmb)"])
    return frequency, loop


def booster_loop(folder, booster):
    """Loop gain at one cascode gate, booster output against the gate, the other booster closed."""
    side = booster[-1]
    frequency, voltage, current = injection_runs(
        folder,
        f"loop_{booster}_voltage.txt", [f"v({booster})", f"v(casc{side})"],
        f"loop_{booster}_current.txt", [f"i(vb{side}a)", f"i(vb{side}b)"])
    loop = loop_gain(voltage[f"v({booster})"], voltage[f"v(casc{side})"],
                     current[f"i(vb{side}a)"], current[f"i(vb{side}b)"])
    return frequency, loop


def least_margin(margins):
    """Name and margin of the loop with the least phase margin; the first listed wins a tie."""
    margins = list(margins)
    if not margins:
        raise MeasurementError("no loop margins to compare")
    return min(margins, key=lambda item: item[1].pm_deg)


def loop_figures(folder):
    figures = {"input_cm_error_mv": input_cm_error(folder)}
    measures = [("dm", differential_loop), ("cm", common_mode_loop)]
    measures += [(booster, partial(booster_loop, booster=booster)) for booster in BOOSTERS]

    margins = {}
    for prefix, measure in measures:
        try:
            frequency, loop = measure(folder)
            margin = phase_margin(frequency, loop)
        except MeasurementError as error:
            raise MeasurementError(f"{prefix} loop: {error}") from None
        margins[prefix] = margin
        figures[f"{prefix}_pm_deg"] = margin.pm_deg
        figures[f"{prefix}_ugf_mhz"] = margin.ugf_hz / 1e6
        figures[f"{prefix}_loop_low_db"] = 20 * math.log10(abs(loop[0]))

    # Worst booster
    _, worst = least_margin((booster, margins[booster]) for booster in BOOSTERS)
    figures["boost_pm_deg"] = worst.pm_deg
    figures["boost_ugf_mhz"] = worst.ugf_hz / 1e6
    return figures


# =============================================================================
# Noise
# =============================================================================

def noise_figures(folder):
    figures = {"input_cm_error_mv": input_cm_error(folder)}
    table = read_table(Path(folder) / NOISE_FILE, ["inoise_spectrum"])
    density = density_at(table["frequency"], table["inoise_spectrum"], NOISE_AT_HZ)
    figures["en_1mhz_nv"] = density * 1e9
    return figures


# =============================================================================
# Command line
# =============================================================================

BENCHES = {"loop": loop_figures, "noise": noise_figures}

# The deck prints input_cm_error_mv itself, so only the check is made here.
FROM_DECK = {"input_cm_error_mv"}


def main(arguments):
    def show(handler):
        for name, value in handler(run_folder()).items():
            if name not in FROM_DECK:
                print(f"{name} = {value:.6g}")

    return command("pemcas.post_loop", BENCHES, arguments, show)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
