# =============================================================================
# test_post_loop.py  Tests of the loop and noise bench figures
# =============================================================================

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pemcas import post_loop
from pemcas.loop import phase_margin
from pemcas.loop import PhaseMargin
from pemcas.post_loop import (booster_loop, common_mode_loop, differential_loop, input_cm_error,
                              least_margin, loop_figures, noise_figures)
from pemcas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

LOOP_FILES = ["loop_dm_voltage.txt", "loop_dm_current.txt", "loop_cm_voltage.txt", "loop_cm_current.txt",
              "loop_boostp_voltage.txt", "loop_boostp_current.txt",
              "loop_boostn_voltage.txt", "loop_boostn_current.txt"]

# Parameters of tests/cases/loop_bench/loop_bench.sp
G0   = 1e-3
RP   = 2e3
CP   = 0.53e-12
G1   = 1e-3
RO   = 1e6
CO   = 0.2e-12
GF   = 0.5e-3
GC   = 0.15e-3
RD   = 5e3
CD   = 0.1e-12
CG   = 1e-12
CS   = 1.5e-12
CF   = 0.5e-12
CL   = 1e-12
RSUM = 1e12
BGM  = 0.2e-3
BRO  = 200e3
BCO  = 30e-15
BCG  = 100e-15
BGS  = 1e-3
BRX  = 10e3
BCX  = {"boostp": 0.7e-12, "boostn": 0.25e-12}

# ngspice's Boltzmann constant at 27 C, and the resistor of noise_bench.sp
BOLTZMANN = 1.38064852e-23
KELVIN    = 300.15
RSER      = 10e3


# =============================================================================
# Analytic loops of the behavioural bench
# =============================================================================

def parallel(first, second):
    return first * second / (first + second)


def network(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    summing = s * CS + 1 / RSUM
    feedback = s * CF
    beta = feedback / (feedback + summing)
    load = 1 / (s * CL + feedback * summing / (feedback + summing))
    output = 1 / (1 / RO + s * CO)
    return s, beta, parallel(output, load)


def true_dm_loop(frequency):
    s, beta, output = network(frequency)
    internal = 1 / (1 / RP + s * CP)
    return 2 * G0 * G1 * internal * beta * output


def true_cm_loop(frequency):
    s, _, output = network(frequency)
    diode = 1 / (1 / RD + s * CD)
    gate = 1 / (s * CG)
    return GF * GC * output * parallel(diode, gate)


def true_booster_loop(booster):
    def loop(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        output = 1 / (1 / BRO + s * (BCO + BCG))
        follower = BGS / (BGS + 1 / BRX + s * BCX[booster])
        return BGM * output * follower
    return loop




# =============================================================================
# Run folders
# =============================================================================

def log_text(error_mv):
    return f"No. of Data Rows : 1\ninput_cm_error_mv = {error_mv}\nngspice-45 done\n"


@pytest.fixture
def loop_folder(tmp_path, cases):
    for name in LOOP_FILES:
        shutil.copy(cases / "loop_bench" / name, tmp_path / name)
    (tmp_path / "run.log").write_text(log_text("2.500000e-01"))
    return tmp_path


@pytest.fixture
def noise_folder(tmp_path, cases):
    shutil.copy(cases / "noise_bench" / "noise.txt", tmp_path / "noise.txt")
    (tmp_path / "run.log").write_text(log_text("-1.250000e+00"))
    return tmp_path


# =============================================================================
# Known answers
# =============================================================================

def test_loops_match_analytic(loop_folder):
    frequency, loop = differential_loop(loop_folder)
    assert np.max(np.abs(loop / true_dm_loop(frequency) - 1)) < 1e-4
    frequency, loop = common_mode_loop(loop_folder)
    assert np.max(np.abs(loop / true_cm_loop(frequency) - 1)) < 1e-4
    for booster in ("boostp", "boostn"):
        frequency, loop = booster_loop(loop_folder, booster)
        assert np.max(np.abs(loop / true_booster_loop(booster)(frequency) - 1)) < 1e-4


def test_loop_figures(loop_folder, margin_of):
    figures = loop_figures(loop_folder)
    for prefix, loop in (("dm", true_dm_loop), ("cm", true_cm_loop)):
        ugf, pm = margin_of(loop)
        assert figures[f"{prefix}_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
        assert figures[f"{prefix}_pm_deg"] == pytest.approx(pm, abs=0.3)
        assert figures[f"{prefix}_loop_low_db"] == pytest.approx(20 * math.log10(abs(loop(1e3))), abs=0.01)
    assert 55 < figures["dm_pm_deg"] < 65
    assert 40 < figures["cm_pm_deg"] < 50
    assert figures["input_cm_error_mv"] == 0.25


def test_booster_figures(loop_folder, margin_of):
    figures = loop_figures(loop_folder)
    for booster in ("boostp", "boostn"):
        ugf, pm = margin_of(true_booster_loop(booster))
        assert figures[f"{booster}_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
        assert figures[f"{booster}_pm_deg"] == pytest.approx(pm, abs=0.3)
        low = abs(true_booster_loop(booster)(1e3))
        assert figures[f"{booster}_loop_low_db"] == pytest.approx(20 * math.log10(low), abs=0.01)

    # A loop gain of only 31 dB still passes the low-frequency rules
    assert 30 < figures["boostp_loop_low_db"] < 32
    assert 50 < figures["boostp_pm_deg"] < 60
    assert 70 < figures["boostn_pm_deg"] < 80
    assert figures["boost_pm_deg"] == figures["boostp_pm_deg"]
    assert figures["boost_ugf_mhz"] == figures["boostp_ugf_mhz"]


def swap_boosters(folder):
    """Exchange the two boosters' runs, names and all, so that the worse loop sits on the other side."""
    pairs = [("boostp", "boostn"), ("cascp", "cascn"), ("vbpa", "vbna"), ("vbpb", "vbnb")]
    texts = {}
    for kind in ("voltage", "current"):
        for booster in ("boostp", "boostn"):
            texts[f"loop_{booster}_{kind}.txt"] = (folder / f"loop_{booster}_{kind}.txt").read_text()
    for name, text in texts.items():
        for first, second in pairs:
            text = text.replace(first, "@").replace(second, first).replace("@", second)
        other = name.replace("boostp", "@").replace("boostn", "boostp").replace("@", "boostn")
        (folder / other).write_text(text)


def test_worst_booster_on_either_side(loop_folder):
    before = loop_figures(loop_folder)
    swap_boosters(loop_folder)
    after = loop_figures(loop_folder)
    assert after["boostn_pm_deg"] == before["boostp_pm_deg"]
    assert after["boostp_pm_deg"] == before["boostn_pm_deg"]
    assert after["boostn_pm_deg"] < after["boostp_pm_deg"]
    assert after["boost_pm_deg"] == after["boostn_pm_deg"]
    assert after["boost_ugf_mhz"] == after["boostn_ugf_mhz"]
    assert after["boost_pm_deg"] == before["boost_pm_deg"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_both_orders(order):
    margins = [("boostp", PhaseMargin(95e6, 58.0)), ("boostn", PhaseMargin(120e6, 71.0))][::order]
    assert least_margin(margins) == ("boostp", PhaseMargin(95e6, 58.0))
    margins = [("boostp", PhaseMargin(95e6, 72.0)), ("boostn", PhaseMargin(120e6, 61.5))][::order]
    assert least_margin(margins) == ("boostn", PhaseMargin(120e6, 61.5))


def test_least_margin_of_nothing():
    with pytest.raises(MeasurementError, match="no loop margins"):
        least_margin([])


def test_noise_of_resistor(noise_folder):
    figures = noise_figures(noise_folder)
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * RSER) * 1e9
    assert figures["en_1mhz_nv"] == pytest.approx(expected, rel=1e-5)
    assert figures["input_cm_error_mv"] == -1.25


def test_main_prints_figures(loop_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_folder))
    assert post_loop.main(["loop"]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    loops = ["dm", "cm", "boostp", "boostn"]
    expected = {f"{loop}_{figure}" for loop in loops for figure in ("pm_deg", "ugf_mhz", "loop_low_db")}
    assert set(printed) == expected | {"boost_pm_deg", "boost_ugf_mhz"}
    assert all(math.isfinite(float(value)) for value in printed.values())


# =============================================================================
# Input common-mode check
# =============================================================================

@pytest.mark.parametrize("error_mv", ["5.01", "-5.01", "1.2e+01", "-3.3e+02"])
def test_input_cm_beyond_limit(tmp_path, error_mv):
    (tmp_path / "run.log").write_text(log_text(error_mv))
    with pytest.raises(MeasurementError, match="beyond 5 mV"):
        input_cm_error(tmp_path)


@pytest.mark.parametrize("error_mv", ["4.99", "-4.99", "0.000000e+00"])
def test_input_cm_within_limit(tmp_path, error_mv):
    (tmp_path / "run.log").write_text(log_text(error_mv))
    assert input_cm_error(tmp_path) == float(error_mv)


def test_input_cm_fails_the_run(loop_folder, monkeypatch, capsys):
    (loop_folder / "run.log").write_text(log_text("-6.0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_folder))
    assert post_loop.main(["loop"]) == 1
    captured = capsys.readouterr()
    assert "beyond 5 mV" in captured.err
    assert "pm_deg" not in captured.out


@pytest.mark.parametrize("text, message", [
    ("ngspice-45 done\n", "prints no input_cm_error_mv"),
    (log_text("nan"), "not finite"),
    (log_text("failed"), "not a number"),
    (log_text("1.0") + log_text("1.0"), "2 times"),
])
def test_bad_log(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        input_cm_error(tmp_path)


# =============================================================================
# Missing and garbled input
# =============================================================================

@pytest.mark.parametrize("name", LOOP_FILES + ["run.log"])
def test_missing_loop_file(loop_folder, name):
    (loop_folder / name).unlink()
    with pytest.raises(MeasurementError, match="not found"):
        loop_figures(loop_folder)


def test_missing_noise_file(noise_folder):
    (noise_folder / "noise.txt").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        noise_figures(noise_folder)


def test_garbled_booster_row(loop_folder):
    path = loop_folder / "loop_boostn_voltage.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="boostn loop: .*non-numeric"):
        loop_figures(loop_folder)


def test_booster_runs_on_other_frequencies(loop_folder):
    path = loop_folder / "loop_boostp_current.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="boostp loop: .*different frequencies"):
        loop_figures(loop_folder)


def test_booster_with_swapped_break_is_positive_feedback(loop_folder):
    path = loop_folder / "loop_boostp_voltage.txt"
    text = path.read_text()
    header, body = text.split("\n", 1)
    header = header.replace("v(boostp)", "swap").replace("v(cascp)", "v(boostp)").replace("swap", "v(cascp)")
    path.write_text(header + "\n" + body)
    with pytest.raises(MeasurementError, match="boostp loop: .*below 1"):
        loop_figures(loop_folder)


def test_garbled_row(loop_folder):
    path = loop_folder / "loop_cm_current.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        loop_figures(loop_folder)


def test_truncated_row(loop_folder):
    path = loop_folder / "loop_dm_voltage.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="header columns"):
        loop_figures(loop_folder)


def test_missing_column(noise_folder):
    path = noise_folder / "noise.txt"
    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_total", 1))
    with pytest.raises(MeasurementError, match="no column 'inoise_spectrum'"):
        noise_figures(noise_folder)


def test_runs_on_other_frequencies(loop_folder):
    path = loop_folder / "loop_dm_current.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="different frequencies"):
        loop_figures(loop_folder)


def test_swapped_sides_read_as_positive_feedback(loop_folder):
    for name, first, second in (("loop_dm_voltage.txt", "v(otap)", "v(otan)"),
                                ("loop_dm_current.txt", "i(vdap)", "i(vdan)")):
        path = loop_folder / name
        text = path.read_text()
        header, body = text.split("\n", 1)
        header = header.replace(first, "swap").replace(second, first).replace("swap", second)
        path.write_text(header + "\n" + body)
    with pytest.raises(MeasurementError, match="dm loop: .*positive-feedback"):
        loop_figures(loop_folder)


def test_noise_outside_sweep(noise_folder):
    path = noise_folder / "noise.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50]) + "\n")
    frequency = float(lines[49].split()[0])
    assert frequency < 1e6
    with pytest.raises(MeasurementError, match="outside the data"):
        noise_figures(noise_folder)


def test_main_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post_loop.main(["noise"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert post_loop.main(["settle"]) == 2


# =============================================================================
# Netlist of loop.sp against the project's
# =============================================================================

def elements(text):
    """Element lines of a netlist or of one subcircuit in it, by lower-case name."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        found[words[0].lower()] = [word.lower() for word in words[1:]]
    return found


def split_element(words):
    """Nodes, model and parameters of an instance line."""
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    return words[:first - 1], words[first - 1], words[first:]


def subcircuit(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    assert match, f"{path} has no subcircuit {name}"
    return match[1].lower().split(), elements(match[2])


def loop_deck():
    return elements(re.sub(r"(?ims)^\.control.*?^\.endc", "", (ROOT / "benches" / "loop.sp").read_text()))


def test_stage_copy_matches_sc_stage():
    ports, stage = subcircuit(ROOT / "benches" / "sc_stage.sp", "pemcas_stage")
    nets = dict(zip(ports, ["vdda", "0", "sp", "sn", "rst", "rstb", "iref", "mode", "sump", "sumn",
                            "sump", "sumn", "otap", "otan", "outp", "outn", "vicm"]))
    deck = loop_deck()
    copied = {name for name, words in stage.items() if split_element(words)[1] != "pemcas"}
    blocks = {"xcore", "xtail", "xbias", "xcmfb"}
    assert {name for name in deck if name.startswith("x")} == copied | blocks
    for name in copied:
        nodes, model, parameters = split_element(stage[name])
        assert deck[name] == [nets[node] for node in nodes] + [model] + parameters, name


def test_blocks_wired_as_top_level():
    ports, top = subcircuit(ROOT / "circuits" / "pemcas.sp", "pemcas")
    nets = dict(zip(ports, ["vdda", "0", "sump", "sumn", "otap", "otan", "iref", "mode", "vicm"]))
    core_ports, _ = subcircuit(ROOT / "circuits" / "pemcas_core.sp", "pemcas_core")
    deck = loop_deck()
    for name, words in top.items():
        nodes, model, parameters = split_element(words)
        expected = [nets.get(node, node) for node in nodes]
        if name == "xcore":
            expected[core_ports.index("vcmfb")] = "vcmfb_gate"
            expected[core_ports.index("cascp")] = "cascp"
            expected[core_ports.index("cascn")] = "cascn"
        assert deck[name] == expected + [model] + parameters, name


def test_case_breaks_match_bench(cases):
    bench = loop_deck()
    case = elements(re.sub(r"(?ims)^\.control.*?^\.endc", "",
                           (cases / "loop_bench" / "loop_bench.sp").read_text()))
    kinds = ("da", "db", "dv", "di", "cm", "bp", "bn")
    breaks = [name for name in bench if name[0] in "vi" and name[1:3] in kinds]
    assert len(breaks) == 20
    for name in breaks:
        assert case[name] == bench[name], name
