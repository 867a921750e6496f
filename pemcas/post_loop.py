# =============================================================================
# post_loop.py  Figures of the loop and noise benches
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pemcas.loop import loop_gain, phase_margin
from pemcas.noise import density_at
from pemcas.waveform import MeasurementError, finite_number, read_table

INPUT_CM_LIMIT_MV = 5.0
NOISE_AT_HZ       = 1e6

DM_VOLTAGE_FILE = "loop_dm_voltage.txt"
DM_CURRENT_FILE = "loop_dm_current.txt"
CM_VOLTAGE_FILE = "loop_cm_voltage.txt"
CM_CURRENT_FILE = "loop_cm_current.txt"
NOISE_FILE      = "noise.txt"
LOG_FILE        = "run.log"


# =============================================================================
# Run folder and log
# =============================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def logged_value(folder, name):
    """The one value that the deck printed as 'name = value' in its log."""
    path = Path(folder) / LOG_FILE
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} prints no {name}")
    if len(found) > 1:
        raise MeasurementError(f"{path} prints {name} {len(found)} times, the deck ran its analyses more than once")
    return finite_number(found[0], f"{name} in {path}")


def input_cm_error(folder):
    """Summing-node common mode minus V(VICM) in mV, which must lie within the limit."""
    error_mv = logged_value(folder, "input_cm_error_mv")
    if abs(error_mv) > INPUT_CM_LIMIT_MV:
        raise MeasurementError(
            f"summing-node common mode is {error_mv:.3g} mV from VICM, beyond {INPUT_CM_LIMIT_MV:g} mV, "
            "so the loop is measured at a point that the stage never reaches")
    return error_mv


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


def loop_figures(folder):
    figures = {"input_cm_error_mv": input_cm_error(folder)}
    for prefix, measure in (("dm", differential_loop), ("cm", common_mode_loop)):
        frequency, loop = measure(folder)
        try:
            margin = phase_margin(frequency, loop)
        except MeasurementError as error:
            raise MeasurementError(f"{prefix} loop: {error}") from None
        figures[f"{prefix}_pm_deg"] = margin.pm_deg
        figures[f"{prefix}_ugf_mhz"] = margin.ugf_hz / 1e6
        figures[f"{prefix}_loop_low_db"] = 20 * math.log10(abs(loop[0]))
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
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m pemcas.post_loop {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name not in FROM_DECK:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
