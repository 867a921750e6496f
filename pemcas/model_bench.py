# =============================================================================
# model_bench.py  Fit of the Verilog-A model and its stage comparison
# =============================================================================

import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

from pemcas import model_fit
from pemcas.post import settle_figures
from pemcas.runlog import logged_value
from pemcas.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "model" / "ac.sp"
DC_DECK = ROOT / "benches" / "model" / "dc.sp"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
STAGE = ROOT / "benches" / "sc_stage.sp"
TOP = ROOT / "circuits" / "pemcas.sp"

MODES = {"fast": 1, "slow": 0}
MODEL_CARD = "pemcas_ota_fit.sp"
MODEL_NAME = "pemcas_ota_fit"
LOG = "run.log"
MESSAGES = "run.err"

# test amplitudes of the characterisation decks
OUTPUT_CURRENT_A = 1.0
COMMON_CURRENT_A = 0.5
VICM_CURRENT_A = 1.0
INPUT_STEP_V = 1e-3

# lines of a log that void a run
FAILURE = re.compile(r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|fatal).*$")


# =============================================================================
# Decks and runs
# =============================================================================

def substitute(text, replacements, source):
    """Replace each named line, which must occur exactly once."""
    for pattern, replacement in replacements:
        found = re.findall(pattern, text, flags=re.M)
        if len(found) != 1:
            raise MeasurementError(f"{source}: {len(found)} lines match {pattern!r}, expected 1")
        text = re.sub(pattern, lambda match: replacement, text, flags=re.M)
    return text


def includes(header, netlist):
    return [(r"^\.include header\.spice\s*$", f".include {header}"),
            (r"^\.include cells\.spice\s*$", f".include {netlist}"),
            (r"^\.include circuits/pemcas\.sp\s*$", f".include {TOP}")]


def run(folder, text):
    """Run one deck in its own folder and return the folder. Any failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)

    # Messages go to their own file, because ngspice writes them unbuffered
    # and they would split the figures' lines in the log.
    with open(folder / LOG, "w") as log, open(folder / MESSAGES, "w") as messages:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=messages, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status} in {folder}")
    for name in (LOG, MESSAGES):
        failure = FAILURE.search((folder / name).read_text(errors="replace"))
        if failure:
            raise MeasurementError(f"{folder / name}: {failure.group(0).strip()}")
    return folder


# =============================================================================
# Characterisation of one mode
# =============================================================================

def characterise(folder, header, netlist, mode):
    """Both characterisation runs of one mode and the fitted parameter set."""
    mode_line = [(r"^\.param mode_fast = 1\s*$", f".param mode_fast = {MODES[mode]}")]
    text = substitute(AC_DECK.read_text(), includes(header, netlist) + mode_line, AC_DECK)
    ac = run(folder / f"ac_{mode}", text)
    hold = [(r"^\.param hold_cm   = 0\.6\s*$", f".param hold_cm   = {logged_value(ac, 'vocm_v'):.9g}")]
    text = substitute(DC_DECK.read_text(), includes(header, netlist) + mode_line + hold, DC_DECK)
    dc = run(folder / f"dc_{mode}", text)
    return fit_mode(ac, dc)


def same_scale(first, second, name, folder):
    if len(first) != len(second) or any(first != second):
        raise MeasurementError(f"{folder}: {name} differ between runs")


def fit_mode(ac, dc):
    """The parameter set of one mode and the pin figures, from its two run folders."""
    ac, dc = Path(ac), Path(dc)
    op = {name: logged_value(ac, name) for name in
          ("vocm_v", "vicm_v", "iref_pin_a", "iref_v", "mode_pin_a", "mode_v", "supply_a")}

    # small signal
    driven = read_table(ac / "ac_input.txt", ["vid", "vod", "iin", "vin"])
    loaded = read_table(ac / "ac_output.txt", ["vid", "vod"])
    common = read_table(ac / "ac_common.txt", ["vcm"])
    pin = read_table(ac / "ac_vicm.txt", ["vicm_ac"])
    freq = driven["frequency"]
    for table in (loaded, common, pin):
        same_scale(freq, table["frequency"], "the AC frequencies", ac)

    gain, impedance = model_fit.output_impedance(
        freq, driven["vod"], driven["vid"], loaded["vod"], loaded["vid"], OUTPUT_CURRENT_A)
    rout, cout = model_fit.fit_output(freq, impedance)
    gm, tau2 = model_fit.fit_transconductance(freq, gain, impedance)
    cin = model_fit.fit_input(freq, driven["iin"] / driven["vin"])
    gcm, taucm = model_fit.fit_common(freq, common["vcm"] / COMMON_CURRENT_A, rout, cout)
    rvicm = model_fit.positive(abs(pin["vicm_ac"][0]) / VICM_CURRENT_A, "VICM resistance")

    # large signal
    sweep = read_table(dc / "dc_input.txt", ["side"])
    isr = model_fit.fit_slew(sweep["v-sweep"], sweep["side"], gm)
    rest = read_table(dc / "dc_output.txt", ["side"])
    step = read_table(dc / "dc_output_step.txt", ["side"])
    same_scale(rest["v-sweep"], step["v-sweep"], "the output sweeps", dc)
    held = model_fit.held_gain(rest["v-sweep"], rest["side"], step["side"], INPUT_STEP_V)
    vhi, vlo, vclip = model_fit.fit_clip(rest["v-sweep"], held, gm, rout, op["vocm_v"])

    fit = model_fit.ModeFit(
        gm=gm, isr=isr, rout=rout, cout=cout, tau2=tau2, cin=cin, gcm=gcm, taucm=taucm,
        vocm=op["vocm_v"], vicm=op["vicm_v"], vhi=vhi, vlo=vlo, vclip=vclip,
        idd=model_fit.positive(op["supply_a"] - op["iref_pin_a"], "supply current"))

    # MODE draws its current only when driven high
    pins = {"rvicm": rvicm,
            "riref": model_fit.positive(op["iref_v"] / op["iref_pin_a"], "IREF resistance")}
    if op["mode_v"] > 0.5:
        pins["rmode"] = model_fit.positive(op["mode_v"] / op["mode_pin_a"], "MODE resistance")
    return fit, pins


def model_card(fits, pins):
    """The .model line of the fitted model and the pemcas subcircuit around it."""
    lines = [f"* fitted by pemcas.model_bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}",
             f".model {MODEL_NAME} pemcas_ota"]
    for mode, fit in fits.items():
        for name, value in asdict(fit).items():
            lines.append(f"+ {name}_{mode}={value:.9g}")
    for name, value in pins.items():
        lines.append(f"+ {name}={value:.9g}")

    # the gain at the clip limits, as the fit took it
    lines.append(f"+ a_clip={10 ** (model_fit.CLIP_LIMIT_DB / 20):.9g}")
    lines += ["",
              ".subckt pemcas VDD VSS INP INN OUTP OUTN IREF MODE VICM",
              f"nota VDD VSS INP INN OUTP OUTN IREF MODE VICM {MODEL_NAME}",
              ".ends pemcas", ""]
    return "\n".join(lines)


def fit_corner(folder, header, netlist):
    """Both parameter sets at the run's corner, and the card that holds them."""
    fits, pins = {}, {}
    for mode in MODES:
        fits[mode], mode_pins = characterise(folder, header, netlist, mode)
        pins.update(mode_pins)
    card = Path(folder) / MODEL_CARD
    card.write_text(model_card(fits, pins))
    return fits, card


# =============================================================================
# Stage runs
# =============================================================================

def stage_text(header, fast, ota_lines):
    # The model is compared on the normal steps alone, so the full-swing and
    # overload phases are left out of both stage runs.
    replacements = [(r"^\.include sc_stage\.sp\s*$", f".include {STAGE}"),
                    (r"^\.include \.\./circuits/pemcas\.sp\s*$", "\n".join([f".include {header}"] + ota_lines)),
                    (r"^\.param fast    = 1\s*$", f".param fast    = {fast}"),
                    (r"^\.param extended = 1\s*$", ".param extended = 0")]
    return substitute(SETTLE_DECK.read_text(), replacements, SETTLE_DECK)


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    fast = os.environ.get("SIGNOFF_FAST")
    try:
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header),
                            ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_FAST", fast)):
            if not value:
                raise MeasurementError(f"{name} is not set")
        folder = Path(folder)
        for path in (Path(header), Path(netlist)):
            if not path.is_file():
                raise MeasurementError(f"{path}: file not found")
        fast = int(float(fast))
        if fast not in (0, 1):
            raise MeasurementError(f"SIGNOFF_FAST is {fast}, expected 0 or 1")

        fits, card = fit_corner(folder, header, netlist)

        # the stage on transistors and on the model
        transistor = settle_figures(run(folder / "stage_transistor",
                                        stage_text(header, fast, [f".include {netlist}", f".include {TOP}"])))
        model = settle_figures(run(folder / "stage_model", stage_text(header, fast, [f".include {card}"])))
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    mode = "fast" if fast else "slow"
    for name, value in asdict(fits[mode]).items():
        print(f"fit_{name} = {value:.6g}")
    print(f"model_closed_gain = {model['closed_gain']:.6g}")
    print(f"transistor_closed_gain = {transistor['closed_gain']:.6g}")
    print(f"model_settle_ns = {model['settle_ns']:.6g}")
    print(f"transistor_settle_ns = {transistor['settle_ns']:.6g}")
    print(f"settle_error_pct = {model_fit.settle_error_pct(model['settle_ns'], transistor['settle_ns']):.6g}")
    return 0


# =============================================================================
# Fitted cards for users of the model
# =============================================================================

def cards(runs, output, command, commit):
    """Copy the card of each corner's fast-mode run into output, with its origin."""
    found = sorted(Path(runs).glob(f"spec/model/*_fast_1/{MODEL_CARD}"))
    if not found:
        raise MeasurementError(f"{runs}: no fitted card under spec/model")
    Path(output).mkdir(parents=True, exist_ok=True)
    for card in found:
        corner = card.parent.name[:-len("_fast_1")]
        text = card.read_text()
        if f".model {MODEL_NAME} pemcas_ota" not in text:
            raise MeasurementError(f"{card}: no .model line of {MODEL_NAME}")
        origin = [f"* Generated by `python3 -m pemcas.model_bench cards` from `{command}`",
                  f"* at commit {commit}, corner {corner}. Do not edit.", ""]
        Path(output, f"pemcas_ota_{corner}.sp").write_text("\n".join(origin) + text)
    return len(found)


def main(arguments):
    if not arguments:
        return bench()
    if arguments[0] == "cards" and len(arguments) == 5:
        try:
            count = cards(*arguments[1:])
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{count} cards written to {arguments[2]}")
        return 0
    print("usage: python3 -m pemcas.model_bench [cards RUNS OUTPUT COMMAND COMMIT]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
