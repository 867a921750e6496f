# =============================================================================
# post.py  Figures of the settle, gain, swing and startup benches
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pemcas.runlog import command, input_cm_error, logged_value, run_folder
from pemcas.saturation import mismatch_pass, saturation_margin
from pemcas.settle import closed_gain, settle, worst_gain, worst_settle
from pemcas.startup import abs_error, start_time, supply_t90
from pemcas.swing import swing
from pemcas.waveform import MeasurementError, read_show, read_table

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ["pemcas_core", "pemcas_tail", "pemcas_bias", "pemcas_cmfb"]
RESISTOR = r"\.nr\d*$"
RUN_CELLS = "cells.spice"
SHORTED_DUMMY = "dummy at a row end, drain, gate and source on one net"
TAIL_MARGIN_27C = 0.21
OUTPUT_CM_BAND_V = 10e-3
SWING_MIN_VPP = 0.6

# Devices that are switches or off by design, with the reason
EXCUSED = {
    "xtail.xmpd": "weak pull-down on MODE, a linear resistor to VSS when MODE is low",
    "xtail.xminvn": "MODE inverter, one half is in its linear region by design",
    "xtail.xminvp": "MODE inverter, one half is in its linear region by design",
    "xtail.xmswn": "gate switch of the fast tail fingers, conducts at zero Vds",
    "xtail.xmswp": "gate switch of the fast tail fingers, conducts at zero Vds",
    "xtail.xmoff": "holds the fast gates at VSS in slow mode, at zero Vds",
    "xtail.xmsw2n": "gate switch of the slow-only fingers, conducts at zero Vds",
    "xtail.xmsw2p": "gate switch of the slow-only fingers, conducts at zero Vds",
    "xtail.xmoff2": "holds the slow-only gates at VSS in fast mode, at zero Vds",
    "xbias.xmdup": "start-up detector pull-up, in its linear region once the core runs",
    "xbias.xmddn": "start-up detector pull-down, in its linear region once the core runs",
    "xbias.xminvp": "start-up inverter, one half is in its linear region by design",
    "xbias.xminvn": "start-up inverter, one half is in its linear region by design",
    "xbias.xmhold": "start-up clamp, off once the core runs",
    "xbias.xmstart": "start-up device, off once the core runs",
}


# -----------------------------------------------------------------------------
# Run folder and log
# -----------------------------------------------------------------------------

def logged_values(folder, names):
    return {name: logged_value(folder, name) for name in names}


def show(name, value):
    print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Saturation margin
# -----------------------------------------------------------------------------

def block_instances():
    """Instance name of each block in the top level, by subcircuit."""
    text = (ROOT / "circuits" / "pemcas.sp").read_text()
    found = {model: name.lower() for name, model in re.findall(r"(?im)^(x\S+)\s.*?\b(pemcas_\w+)\s*$", text)}
    if sorted(found) != sorted(CIRCUITS):
        raise MeasurementError(f"the top level instantiates {sorted(found)}, not {sorted(CIRCUITS)}")
    return found


def run_devices(folder):
    """MOS devices of the blocks as the run simulated them, schematic or extracted, and the shorted dummies.

    Names are the block instance and the device, as in the EXCUSED keys. A
    dummy has its drain, gate and source on one net, so it is off by design.
    """
    path = Path(folder) / RUN_CELLS
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    instances = block_instances()
    devices, dummies, seen, block = [], [], set(), None
    for line in path.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            block = instances.get(words[1])
            seen.add(words[1])
        elif words[0] == ".ends":
            block = None
        elif block and words[0].startswith("x") and len(words) > 5 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            devices.append(f"{block}.{words[0]}")
            if len(set(words[1:4])) == 1:
                dummies.append(devices[-1])
    missing = sorted(set(instances) - seen)
    if missing:
        raise MeasurementError(f"{path} has no subcircuit {', '.join(missing)}")
    return devices, dummies


def read_devices(path):
    """The PSP devices of a show listing. Resistors print no vsat, so their blocks are passed over."""
    return read_show(path, skip=RESISTOR)


def margin_of_run(devices_path, prefix):
    """Least saturation margin of a run, whose cells lie beside its show listing."""
    devices = read_devices(devices_path)
    listed, dummies = run_devices(Path(devices_path).parent)
    reasons = {**EXCUSED, **{name: SHORTED_DUMMY for name in dummies}}
    excused = {}
    for key, reason in reasons.items():
        names = [name for name in devices if name.startswith(f"{prefix}{key}.")]
        if len(names) != 1:
            raise MeasurementError(f"{devices_path}: excused device {key} is listed {len(names)} times, not once")
        excused[names[0]] = reason
    return saturation_margin(devices, prefix, excused, len(listed) - len(excused))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def settle_bench(folder):
    timing = logged_values(folder, ["edge_first_s", "end_first_s", "edge_second_s", "end_second_s", "step_in_v"])
    data = read_table(folder / "settle.txt", ["v(outp)", "v(outn)"])
    time, output = data["time"], data["v(outp)"] - data["v(outn)"]

    steps = [(timing["edge_first_s"], timing["end_first_s"], +1.0),
             (timing["edge_second_s"], timing["end_second_s"], -1.0)]
    results, gains = [], []
    for edge, end, sign in steps:
        result = settle(time, output, edge, end)
        results.append(result)
        gains.append(closed_gain(result.final, sign * timing["step_in_v"]))

    show("settle_first_ns", results[0].settle_s * 1e9)
    show("settle_second_ns", results[1].settle_s * 1e9)
    show("settle_ns", worst_settle(results) * 1e9)
    show("closed_gain", worst_gain(gains, 2.0))


def gain_bench(folder):
    input_cm_error(folder)
    data = read_table(folder / "gain.txt", ["gain"])
    gain_db = 20 * math.log10(abs(data["gain"][0]))
    margin = margin_of_run(folder / "devices.txt", "n.xstage.xota.")
    show("gain_db", gain_db)
    show("sat_margin_mv", margin.vsat * 1e3)
    print(f"least margin in {margin.device}")
    show("yield_56db", mismatch_pass(gain_db, margin.vsat * 1e3))


def swing_bench(folder):
    input_cm_error(folder)
    names = ["v(outp)", "v(outn)", "v(sump)", "v(sumn)"]
    low, high = read_table(folder / "swing_low.txt", names), read_table(folder / "swing_high.txt", names)
    data = {name: np.concatenate([low[name][:0:-1], high[name]]) for name in names}
    output = data["v(outp)"] - data["v(outn)"]
    output_cm = (data["v(outp)"] + data["v(outn)"]) / 2
    input_diff = data["v(sump)"] - data["v(sumn)"]
    order = np.argsort(input_diff)
    result = swing(input_diff[order], output[order], 55.0, output_cm[order])
    show("swing_vpp", result.swing_vpp)
    show("swing_low_v", result.low)
    show("swing_high_v", result.high)
    show("cm_shift_mv", result.cm_shift * 1e3)
    show("swing_pass", 1.0 if result.swing_vpp >= SWING_MIN_VPP else 0.0)


def startup_bench(folder):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the expected bias level is unknown")
    margin_expected = TAIL_MARGIN_27C * (float(temperature) + 273.15) / 300.15

    names = ["v(vdda)", "v(outp)", "v(outn)", "v(xstage.xota.vocm)", "v(xstage.xota.xbias.tailref)"]
    data = read_table(folder / "startup.txt", names)
    time, supply = data["time"], data["v(vdda)"]
    output_cm = (data["v(outp)"] + data["v(outn)"]) / 2
    vocm = data["v(xstage.xota.vocm)"]

    # output CM within the specification's end-state error of VOCM, PTAT tail margin near its design level
    signals = [("output_cm", output_cm - vocm, 0.0, OUTPUT_CM_BAND_V),
               ("tail_margin", data["v(xstage.xota.xbias.tailref)"], margin_expected, 0.3 * margin_expected)]
    for name, chosen in (("start_us", signals), ("bias_start_us", signals[1:])):
        result = start_time(time, supply, chosen)
        if result.start_s is None:
            # A run that never settles prints its own length after the supply, a lower bound.
            print(f"{result.slowest} never settles within the run", file=sys.stderr)
            show(name, (time[-1] - supply_t90(time, supply)) * 1e6)
        else:
            show(name, result.start_s * 1e6)
    show("ocm_error_mv", abs_error(output_cm[-1], vocm[-1]) * 1e3)


BENCHES = {"settle": settle_bench, "gain": gain_bench, "swing": swing_bench, "startup": startup_bench}


def main(arguments):
    return command("pemcas.post", BENCHES, arguments, lambda handler: handler(run_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
