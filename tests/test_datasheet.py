# =============================================================================
# test_datasheet.py  Tests of the datasheet curves and their runs
# =============================================================================

import shutil

import numpy as np
import pytest

from pemcas import datasheet
from pemcas.post_loop import loop_figures
from pemcas.waveform import MeasurementError

TYPICAL = ("signoff sim case.toml settle gain loop swing startup noise model --corner tt --samples 0 -j 2 "
           "--out runs/tt")
SWING   = "signoff sim case.toml swing --corner=ss_cold --samples 0 -j 2 --out runs/ss_cold"
CONFIG  = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -20
"""

TAU_S      = 5e-9
STEP_OUT_V = 0.25
GAIN_DC    = 1000.0
POLE_HZ    = 1e3
PEAK_V     = 0.6
PNGS       = ["step_response.png", "open_loop_gain.png", "loop_dm.png", "loop_cm.png", "loop_booster.png",
              "gain_output.png", "startup.png", "noise.png", "model_step.png"]


def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


# =============================================================================
# Run folders of known answers
# =============================================================================

def settle_run(folder, tau=TAU_S):
    edges, ends = (100e-9, 600e-9), (500e-9, 1000e-9)
    time = np.unique(np.concatenate([np.linspace(0, 1e-6, 4001), np.array(edges)]))
    output = np.zeros_like(time)
    for edge, end, sign in zip(edges, ends, (1.0, -1.0)):
        inside = (time >= edge) & (time <= end)
        output[inside] = sign * STEP_OUT_V * (1 - np.exp(-(time[inside] - edge) / tau))
    write_table(folder / "settle.txt", ["time", "v(outp)", "v(outn)"], [time, 0.6 + output / 2, 0.6 - output / 2])
    (folder / "run.log").write_text(
        f"edge_first_s = {edges[0]}\nend_first_s = {ends[0]}\n"
        f"edge_second_s = {edges[1]}\nend_second_s = {ends[1]}\nstep_in_v = 0.125\n")


def gain_run(folder):
    frequency = np.logspace(0, 3, 31)
    gain = -GAIN_DC / (1 + 1j * frequency / POLE_HZ)
    write_table(folder / "gain.txt", ["frequency", "gain", "gain"], [frequency, gain.real, gain.imag])


def swing_run(folder):
    control = np.linspace(0, 0.5, 201)
    for name, sign in (("swing_high.txt", 1.0), ("swing_low.txt", -1.0)):
        output = sign * PEAK_V * np.tanh(control / PEAK_V)
        vid = sign * PEAK_V * np.arctanh(np.clip(np.abs(output) / PEAK_V, 0, 1 - 1e-12)) / GAIN_DC
        write_table(folder / name, ["v-sweep", "v(outp)", "v(outn)", "v(sump)", "v(sumn)"],
                    [control, 0.7 + output / 2, 0.7 - output / 2, 0.55 + vid / 2, 0.55 - vid / 2])


def startup_run(folder):
    time = np.linspace(0, 41e-6, 411)
    supply = np.minimum(time / 1e-6, 1.0) * 1.2
    output_cm = 0.68 * (1 - np.exp(-time / 3e-6))
    write_table(folder / "startup.txt", ["time", "v(vdda)", "v(outp)", "v(outn)", "v(xstage.xota.vocm)"],
                [time, supply, output_cm + 0.01, output_cm - 0.01, np.full_like(time, 0.68)])


def noise_run(folder):
    frequency = np.logspace(3, 9, 121)
    density = 8e-9 * np.sqrt(1 + 1e6 / frequency)
    write_table(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [frequency, density, 2 * density])


def point(root, corner, bench, name):
    folder = root / "runs" / corner / "spec" / bench / f"{corner}_{name}"
    folder.mkdir(parents=True)
    return folder


def extracted(root, corner):
    netlists = root / "runs" / corner / "netlists"
    netlists.mkdir(parents=True)
    for name in ("pemcas_core.spice", "pemcas_cmfb.spice", "pemcas_tail.schematic.spice",
                 "pemcas_bias.schematic.spice"):
        (netlists / name).write_text("* netlist\n")


@pytest.fixture
def root(tmp_path, cases):
    (tmp_path / "case.toml").write_text(CONFIG)
    extracted(tmp_path, "tt")
    extracted(tmp_path, "ss_cold")
    for mode in ("fast_1", "fast_0"):
        settle_run(point(tmp_path, "tt", "settle", mode))
        gain_run(point(tmp_path, "tt", "gain", mode))
        loop = point(tmp_path, "tt", "loop", mode)
        for path in (cases / "loop_bench").glob("loop_*.txt"):
            shutil.copy(path, loop / path.name)
        swing_run(point(tmp_path, "tt", "swing", mode))
        swing_run(point(tmp_path, "ss_cold", "swing", mode))
    for ramp in ("ramp_us_1", "ramp_us_100"):
        startup_run(point(tmp_path, "tt", "startup", ramp))
    noise_run(point(tmp_path, "tt", "noise", "fast_1"))
    model = point(tmp_path, "tt", "model", "fast_1")
    for stage, tau in (("stage_transistor", TAU_S), ("stage_model", 1.1 * TAU_S)):
        (model / stage).mkdir()
        settle_run(model / stage, tau)
    (tmp_path / "doc").mkdir()
    return tmp_path


def run_main(root):
    return datasheet.main(["--commit", "abc1234", "--typical", TYPICAL, "--swing", SWING, str(root / "doc")],
                          root)


# =============================================================================
# Runs
# =============================================================================

def test_parse_run_reads_both_option_forms():
    typical, swing = datasheet.parse_run(TYPICAL), datasheet.parse_run(SWING)
    assert typical.benches == ("settle", "gain", "loop", "swing", "startup", "noise", "model")
    assert (typical.corner, str(typical.folder), str(typical.config)) == ("tt", "runs/tt", "case.toml")
    assert (swing.benches, swing.corner, str(swing.folder)) == (("swing",), "ss_cold", "runs/ss_cold")


@pytest.mark.parametrize("command, message", [
    ("signoff run case.toml", "not a signoff sim command"),
    ("signoff sim case.toml swing --out runs/x", "no --corner"),
    ("signoff sim case.toml swing --corner tt", "no --out"),
    ("signoff sim case.toml swing --corner tt,ss_cold --out runs/x", "more than one corner"),
    ("signoff sim case.toml swing --corner tt --schematic --out runs/x", "runs the schematics"),
    ("signoff sim case.toml swing --corner tt --at vdd=1.0 --out runs/x", "--at"),
    ("signoff sim case.toml --corner tt --out runs/x", "no configuration and bench"),
    ("signoff sim case.toml swing --corner tt --out", "--out has no value"),
])
def test_parse_run_refuses(command, message):
    with pytest.raises(MeasurementError, match=message):
        datasheet.parse_run(command)


def test_note_names_command_commit_corner_and_netlists(root):
    lines = datasheet.note_lines([datasheet.parse_run(TYPICAL), datasheet.parse_run(SWING)], "abc1234", root)
    assert lines[:2] == [TYPICAL, SWING]
    assert lines[2] == ("commit abc1234, corners tt (tt, 1.2 V, 27 C) and ss_cold (ss, 1.08 V, -20 C), "
                        "core and CMFB extracted, tail and bias schematic")


def test_unknown_corner(root):
    run = datasheet.parse_run(TYPICAL.replace("--corner tt", "--corner ff_hot"))
    with pytest.raises(MeasurementError, match="no corner ff_hot"):
        datasheet.corner_words(run, root)


def test_missing_run(root):
    shutil.rmtree(root / "runs" / "ss_cold")
    with pytest.raises(MeasurementError, match="ss_cold: run folder not found"):
        datasheet.check_extracted(datasheet.parse_run(SWING), root)


def test_schematic_run_is_refused(root):
    (root / "runs" / "tt" / "netlists" / "pemcas_cmfb.spice").unlink()
    with pytest.raises(MeasurementError, match="no extracted pemcas_cmfb"):
        datasheet.check_extracted(datasheet.parse_run(TYPICAL), root)


def test_missing_run_folder(root):
    shutil.rmtree(root / "runs" / "tt" / "spec" / "startup" / "tt_ramp_us_100")
    with pytest.raises(MeasurementError, match="tt_ramp_us_100: run folder not found"):
        datasheet.point_folder(datasheet.parse_run(TYPICAL), "startup", "ramp_us_100", root)


def test_bench_not_in_the_command(root):
    with pytest.raises(MeasurementError, match="does not run the settle bench"):
        datasheet.point_folder(datasheet.parse_run(SWING), "settle", "fast_1", root)


# =============================================================================
# Curves
# =============================================================================

def test_bode_of_one_pole():
    frequency = np.array([1.0, POLE_HZ, 10 * POLE_HZ])
    magnitude, phase = datasheet.bode(GAIN_DC / (1 + 1j * frequency / POLE_HZ))
    assert magnitude == pytest.approx([60.0, 60 - 10 * np.log10(2), 60 - 10 * np.log10(101)], abs=1e-3)
    assert phase == pytest.approx([-0.0573, -45.0, -84.29], abs=0.01)


def test_bode_refuses_a_zero():
    with pytest.raises(MeasurementError, match="is 0"):
        datasheet.bode(np.array([1.0, 0.0]))


def test_step_response_of_rc_steps(root):
    steps = datasheet.step_response(root / "runs" / "tt" / "spec" / "settle" / "tt_fast_1")
    assert [step.final_v for step in steps] == pytest.approx([STEP_OUT_V, -STEP_OUT_V], rel=1e-4)
    for step in steps:
        assert step.settle_ns == pytest.approx(TAU_S * 1e9 * np.log(1000), rel=0.01)
        assert step.time_ns[0] == pytest.approx(-20.0, abs=0.3)
        assert step.output_v[np.argmin(np.abs(step.time_ns))] == pytest.approx(0.0, abs=1e-6)


def test_step_response_refuses_a_garbled_waveform(root):
    path = root / "runs" / "tt" / "spec" / "settle" / "tt_fast_1" / "settle.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        datasheet.step_response(path.parent)


def test_open_loop_gain_of_one_pole(root):
    frequency, magnitude, phase = datasheet.open_loop_gain(root / "runs" / "tt" / "spec" / "gain" / "tt_fast_1")
    at_pole = int(np.argmin(np.abs(frequency - POLE_HZ)))
    assert magnitude[0] == pytest.approx(60.0, abs=1e-3)
    assert magnitude[at_pole] == pytest.approx(60 - 10 * np.log10(2), abs=1e-3)
    assert phase[at_pole] - phase[0] == pytest.approx(-45.0 + 0.0573, abs=0.01)


def test_loop_response_agrees_with_the_bench_figures(root):
    folder = root / "runs" / "tt" / "spec" / "loop" / "tt_fast_1"
    (folder / "run.log").write_text("input_cm_error_mv = 0.01\n")
    figures = loop_figures(folder)
    for loop in ("dm", "cm", "boostp", "boostn"):
        found = datasheet.loop_response(folder, loop)
        assert found.pm_deg == pytest.approx(figures[f"{loop}_pm_deg"], rel=1e-12)
        assert found.ugf_hz == pytest.approx(figures[f"{loop}_ugf_mhz"] * 1e6, rel=1e-12)
        assert np.interp(np.log(found.ugf_hz), np.log(found.frequency), found.magnitude_db) == pytest.approx(0, abs=0.1)


def test_gain_against_output_of_tanh(root):
    output, gain_db, result = datasheet.gain_against_output(root / "runs" / "tt" / "spec" / "swing" / "tt_fast_1")
    centre = int(np.argmin(np.abs(output)))
    assert gain_db[centre] == pytest.approx(60.0, abs=0.01)
    assert np.all(np.diff(output) > 0)
    limit = np.arccosh(np.sqrt(GAIN_DC / 10 ** (55 / 20)))
    assert result.swing_vpp == pytest.approx(2 * PEAK_V * np.tanh(limit), rel=0.02)


def test_startup_waveforms(root):
    time_us, supply, output_cm, vocm = datasheet.startup_waveforms(
        root / "runs" / "tt" / "spec" / "startup" / "tt_ramp_us_1")
    assert time_us[-1] == pytest.approx(41.0)
    assert supply[-1] == pytest.approx(1.2)
    assert output_cm[-1] == pytest.approx(0.68 * (1 - np.exp(-41 / 3)), rel=1e-9)
    assert vocm[0] == pytest.approx(0.68)


def test_startup_refuses_a_missing_column(root):
    path = root / "runs" / "tt" / "spec" / "startup" / "tt_ramp_us_1" / "startup.txt"
    path.write_text(path.read_text().replace("v(xstage.xota.vocm)", "v(vocm)", 1))
    with pytest.raises(MeasurementError, match="no column"):
        datasheet.startup_waveforms(path.parent)


def test_noise_density_in_nanovolts(root):
    frequency, density, at = datasheet.noise_density(root / "runs" / "tt" / "spec" / "noise" / "tt_fast_1")
    assert at == pytest.approx(8 * np.sqrt(2), rel=1e-3)
    assert density[0] == pytest.approx(8 * np.sqrt(1001), rel=1e-9)


# =============================================================================
# Command line
# =============================================================================

def test_main_writes_every_png(root):
    assert run_main(root) == 0
    assert sorted(path.name for path in (root / "doc").iterdir()) == sorted(PNGS)


@pytest.mark.parametrize("missing", ["noise/tt_fast_1/noise.txt", "loop/tt_fast_0/loop_cm_current.txt",
                                     "settle/tt_fast_0/run.log"])
def test_main_fails_on_a_missing_file_and_draws_nothing(root, missing, capsys):
    (root / "runs" / "tt" / "spec" / missing).unlink()
    assert run_main(root) == 1
    assert "error:" in capsys.readouterr().err
    assert list((root / "doc").iterdir()) == []


def test_main_fails_without_the_swing_run(root, capsys):
    shutil.rmtree(root / "runs" / "ss_cold" / "spec")
    assert run_main(root) == 1
    assert "ss_cold_fast_1: run folder not found" in capsys.readouterr().err


def test_main_refuses_a_typical_run_without_every_bench(root, capsys):
    command = TYPICAL.replace(" noise", "")
    assert datasheet.main(["--commit", "x", "--typical", command, "--swing", SWING, str(root / "doc")], root) == 1
    assert "does not run noise" in capsys.readouterr().err
