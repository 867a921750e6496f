# =============================================================================
# post.py  Figures of the settle, gain, swing and startup benches
# =============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

from pemcas.runlog import command, input_cm_error, logged_value, run_folder
from pemcas.saturation import level_margin, mismatch_pass, saturation_margin
from pemcas.settle import closed_gain, recovery_error_pct, settle, worst_gain, worst_settle
from pemcas.startup import abs_error, level_error, start_time, supply_t90
from pemcas.swing import cm_shift_within, swing
from pemcas.waveform import MeasurementError, finite_number, read_show, read_table

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ["pemcas_core", "pemcas_tail", "pemcas_bias", "pemcas_cmfb"]
RESISTOR = r"\.nr\d*$"
RUN_CELLS = "cells.spice"
SHORTED_DUMMY = "dummy at a row end, drain, gate and source on one net"
OUTPUT_CM_BAND_V = 10e-3
LEVEL_BAND_V = 20e-3
SWING_MIN_VPP = 0.6
SWING_MIN_GAIN_DB = 55.0
LEVEL_TARGET_MV = 60.0

# Start-up waveforms. The slow tail part conducts in both modes and shares
# its gate and density with the fast part, so its vdss stands for the tail.
# A drawn core renumbers its devices, so the input pair's vdss comes from the
# listing at the end of the run, where its fingers are found by their nets.
SUPPLY      = "v(vdda)"
OUTPUTS     = ("v(outp)", "v(outn)")
VOCM        = "v(xstage.xota.vocm)"
TAIL        = "v(xstage.xota.tail)"
VDN         = "v(xstage.xota.vdn)"
TAIL_VDSS   = "@n.xstage.xota.xtail.xmts.nsg13_lv_nmos[vdss]"
INPUT_PAIR  = ("xcore.xmin1", "xcore.xmin2")
END_DEVICES = "devices.txt"

# Devices that each margin level sets, and whether only the conducting ones count
LEVELS = {
    "tail":  (("xtail.xmts", "xtail.xmtf"), True),
    "input": (INPUT_PAIR, False),
    "load":  (("xcore.xmlf1", "xcore.xmlf2"), False),
}

# Devices that are switches or off by design, with the reason
EXCUSED = {
    "xtail.xmpd": "weak pull-down on MODE, a linear resistor to VSS when MODE is low",
    **{f"xtail.{name}": "MODE Schmitt trigger, at a rail with one stack in its linear region"
       for name in ("xmhp1", "xmhp2", "xmhn1", "xmhn2", "xmhfp", "xmhfn")},
    **{f"xtail.{name}": "MODE logic gate, its output at a rail through devices in their linear region"
       for name in ("xminvn", "xminvp", "xmfap1", "xmfap2", "xmfan1", "xmfan2", "xmfbn", "xmfbp",
                    "xmfdn", "xmfdp", "xmsbp1", "xmsbp2", "xmsbn1", "xmsbn2")},
    "xtail.xmswn": "gate switch of the fast tail fingers, conducts at zero Vds",
    "xtail.xmswp": "gate switch of the fast tail fingers, conducts at zero Vds",
    "xtail.xmoff": "holds the fast gates at VSS in slow mode, at zero Vds",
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
    text = re.sub(r"\n\+", " ", (ROOT / "circuits" / "pemcas.sp").read_text())
    found = {model: name.lower() for name, model in re.findall(r"(?im)^(x\S+)\s.*?\b(pemcas_\w+)\s*$", text)}
    if sorted(found) != sorted(CIRCUITS):
        raise MeasurementError(f"the top level instantiates {sorted(found)}, not {sorted(CIRCUITS)}")
    return found


def run_terminals(folder):
    """Drain, gate and source of each MOS device of the blocks as the run simulated them.

    Names are the block instance and the device, as in the EXCUSED keys.
    """
    path = Path(folder) / RUN_CELLS
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    instances = block_instances()
    terminals, seen, block = {}, set(), None
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            block = instances.get(words[1])
            seen.add(words[1])
        elif words[0] == ".ends":
            block = None
        elif block and words[0].startswith("x") and len(words) > 5 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            terminals[f"{block}.{words[0]}"] = tuple(words[1:4])
    missing = sorted(set(instances) - seen)
    if missing:
        raise MeasurementError(f"{path} has no subcircuit {', '.join(missing)}")
    return terminals


def run_devices(folder):
    """MOS devices of the blocks as the run simulated them, schematic or extracted, and the shorted dummies.

    A dummy has its drain, gate and source on one net, so it is off by design.
    """
    terminals = run_terminals(folder)
    devices = list(terminals)
    dummies = [name for name in devices if len(set(terminals[name])) == 1]
    return devices, dummies


def schematic_terminals(key):
    """Drain, gate and source of a schematic device, named as block instance and device."""
    instance, device = key.lower().split(".")
    for model, name in block_instances().items():
        if name != instance:
            continue
        text = (ROOT / "circuits" / f"{model}.sp").read_text()
        found = re.search(rf"(?im)^{re.escape(device)}\s+(\S+)\s+(\S+)\s+(\S+)\s", text)
        if not found:
            raise MeasurementError(f"{key} is not a device of circuits/{model}.sp")
        return tuple(net.lower() for net in found.groups())
    raise MeasurementError(f"{key} names no block of the top level")


def run_names(folder, keys):
    """Devices of the run that stand for the schematic devices keys.

    A schematic run has the device itself. An extracted block has one device
    a finger, which shares the gate and the drain and source nets, in either
    order, with the schematic device.
    """
    terminals = run_terminals(folder)
    names = []
    for key in keys:
        if key.lower() in terminals:
            names.append(key.lower())
            continue
        drain, gate, source = schematic_terminals(key)
        block = key.lower().split(".")[0]
        fingers = [name for name, (d, g, s) in terminals.items()
                   if name.startswith(f"{block}.") and g == gate and {d, s} == {drain, source}]
        if not fingers:
            raise MeasurementError(f"device {key} is listed 0 times in {Path(folder) / RUN_CELLS}")
        names.extend(fingers)
    return names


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


def level_figures(devices_path, prefix, cells_folder=None):
    """Margin of each level's devices above their vdss, and its error from the 60 mV target, in mV.

    The run's cells lie beside the listing unless cells_folder names them.
    """
    devices = read_devices(devices_path)
    folder = Path(devices_path).parent if cells_folder is None else Path(cells_folder)
    margins, errors = {}, {}
    for level, (keys, conducting_only) in LEVELS.items():
        margin = level_margin(devices, prefix, run_names(folder, keys), conducting_only)
        margins[f"{level}_margin_mv"] = margin.vsat * 1e3
        errors[f"{level}_level_error_mv"] = margin.vsat * 1e3 - LEVEL_TARGET_MV
    return {**margins, **errors}


def input_vdss(folder, prefix):
    """The larger vdss over the input pair's devices in the listing at the end of a run."""
    devices = read_devices(Path(folder) / END_DEVICES)
    values = []
    for name in run_names(folder, INPUT_PAIR):
        key = f"{prefix}{name}."
        listed = [device for device in devices if device.startswith(key)]
        if len(listed) != 1:
            raise MeasurementError(f"device {name} is listed {len(listed)} times in {Path(folder) / END_DEVICES}")
        params = devices[listed[0]]
        if "vdss" not in params:
            raise MeasurementError(f"device {name} has no vdss")
        values.append(finite_number(params["vdss"], f"vdss of {name}"))
    return max(values)


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def settle_figures(folder):
    """Settling times and the worst closed-loop gain of the two steps of a settle run."""
    folder = Path(folder)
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

    return {
        "settle_first_ns": results[0].settle_s * 1e9,
        "settle_second_ns": results[1].settle_s * 1e9,
        "settle_ns": worst_settle(results) * 1e9,
        "closed_gain": worst_gain(gains, 2.0),
    }


def settle_phase_figures(folder):
    """Settling after the full-swing step, and the normal step after an overload against the first one.

    Both normal steps are positive and equally long, so their final values
    are the same sample.
    """
    folder = Path(folder)
    timing = logged_values(folder, ["edge_first_s", "end_first_s", "edge_full_s", "end_full_s", "step_full_v",
                                    "edge_after_s", "end_after_s"])
    data = read_table(folder / "settle.txt", ["v(outp)", "v(outn)"])
    time, output = data["time"], data["v(outp)"] - data["v(outn)"]
    if not timing["end_first_s"] < timing["edge_full_s"] < timing["end_full_s"] < timing["edge_after_s"]:
        raise MeasurementError("the full-swing and overload phases do not follow the first step in order")
    first_length = timing["end_first_s"] - timing["edge_first_s"]
    after_length = timing["end_after_s"] - timing["edge_after_s"]
    if abs(after_length - first_length) > 1e-3 * first_length:
        raise MeasurementError(f"the step after the overload lasts {after_length:g} s, the first {first_length:g} s")

    first = settle(time, output, timing["edge_first_s"], timing["end_first_s"])
    full = settle(time, output, timing["edge_full_s"], timing["end_full_s"])
    after = settle(time, output, timing["edge_after_s"], timing["end_after_s"])
    return {
        "settle_full_ns": full.settle_s * 1e9,
        "full_gain": closed_gain(full.final, timing["step_full_v"]),
        "overload_error_pct": recovery_error_pct(after.final, first.final),
    }


def settle_bench(folder):
    for name, value in {**settle_figures(folder), **settle_phase_figures(folder)}.items():
        show(name, value)


def gain_bench(folder):
    input_cm_error(folder)
    data = read_table(folder / "gain.txt", ["gain"])
    gain_db = 20 * math.log10(abs(data["gain"][0]))
    margin = margin_of_run(folder / "devices.txt", "n.xstage.xota.")
    levels = level_figures(folder / "devices.txt", "n.xstage.xota.")
    show("gain_db", gain_db)
    show("sat_margin_mv", margin.vsat * 1e3)
    print(f"least margin in {margin.device}")
    for name, value in levels.items():
        show(name, value)
    show("yield_56db", mismatch_pass(gain_db, margin.vsat * 1e3))


def swing_sweep(folder):
    """Differential input, differential output and output common mode of both halves of the sweep, by input."""
    names = ["v(outp)", "v(outn)", "v(sump)", "v(sumn)"]
    folder = Path(folder)
    low, high = read_table(folder / "swing_low.txt", names), read_table(folder / "swing_high.txt", names)
    data = {name: np.concatenate([low[name][:0:-1], high[name]]) for name in names}
    output = data["v(outp)"] - data["v(outn)"]
    output_cm = (data["v(outp)"] + data["v(outn)"]) / 2
    input_diff = data["v(sump)"] - data["v(sumn)"]
    order = np.argsort(input_diff)
    return input_diff[order], output[order], output_cm[order]


def swing_bench(folder):
    input_cm_error(folder)
    input_diff, output, output_cm = swing_sweep(folder)
    result = swing(input_diff, output, SWING_MIN_GAIN_DB, output_cm)
    show("swing_vpp", result.swing_vpp)
    show("swing_low_v", result.low)
    show("swing_high_v", result.high)
    show("cm_shift_mv", result.cm_shift * 1e3)
    show("cm_shift_swing_mv", cm_shift_within(output, output_cm, SWING_MIN_VPP / 2) * 1e3)
    show("swing_pass", 1.0 if result.swing_vpp >= SWING_MIN_VPP else 0.0)


def startup_bench(folder):
    data = read_table(folder / "startup.txt", [SUPPLY, *OUTPUTS, VOCM, TAIL, VDN, TAIL_VDSS])
    time, supply = data["time"], data[SUPPLY]
    output_cm = (data[OUTPUTS[0]] + data[OUTPUTS[1]]) / 2
    vocm = data[VOCM]

    # Design levels from the saved vdss, the larger of the pair's for VDN
    margin = LEVEL_TARGET_MV * 1e-3
    tail_error = level_error(data[TAIL], 0.0, data[TAIL_VDSS], margin, "TAIL")
    pair_vdss = np.full(time.size, input_vdss(folder, "n.xstage.xota."))
    vdn_error = level_error(data[VDN], data[TAIL], pair_vdss, margin, "VDN")

    # output CM within the specification's end-state error of VOCM, both bias levels near their design levels
    signals = [("output_cm", output_cm - vocm, 0.0, OUTPUT_CM_BAND_V),
               ("tail_level", tail_error, 0.0, LEVEL_BAND_V),
               ("vdn_level", vdn_error, 0.0, LEVEL_BAND_V)]
    for name, chosen in (("start_us", signals), ("bias_start_us", signals[1:])):
        result = start_time(time, supply, chosen)
        if result.start_s is None:
            # A run that never settles prints its own length after the supply, a lower bound.
            print(f"{result.slowest} never settles within the run", file=sys.stderr)
            show(name, (time[-1] - supply_t90(time, supply)) * 1e6)
        else:
            show(name, result.start_s * 1e6)
    show("ocm_error_mv", abs_error(output_cm[-1], vocm[-1]) * 1e3)
    show("tail_level_end_mv", tail_error[-1] * 1e3)
    show("vdn_level_end_mv", vdn_error[-1] * 1e3)


BENCHES = {"settle": settle_bench, "gain": gain_bench, "swing": swing_bench, "startup": startup_bench}


def main(arguments):
    return command("pemcas.post", BENCHES, arguments, lambda handler: handler(run_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
