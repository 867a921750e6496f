# =============================================================================
# test_post.py  Figures of the settle, gain, swing and startup benches
# =============================================================================

import re

import numpy as np
import pytest

from pemcas import post
from pemcas.waveform import MeasurementError


def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# -----------------------------------------------------------------------------
# Log values
# -----------------------------------------------------------------------------

def test_logged_values_reads_each_name(tmp_path):
    (tmp_path / "run.log").write_text("edge = 1e-9\nother = 2\n")
    assert post.logged_values(tmp_path, ["edge", "other"]) == {"edge": 1e-9, "other": 2.0}


@pytest.mark.parametrize("text", ["edge = failed\n", "nothing here\n", "edge = nan\n", "edge = 1\nedge = 2\n"])
def test_logged_values_refuses_a_missing_or_garbled_value(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        post.logged_values(tmp_path, ["edge"])


def test_logged_values_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        post.logged_values(tmp_path, ["edge"])


# -----------------------------------------------------------------------------
# Saturation margin
# -----------------------------------------------------------------------------

SHOW = """n.xdut.xm1.nsg13_lv_nmos:
    model              = xdut.xm1:sg13g2_lv_nmos_psp
       vsat             0.0600000
        vds              0.200000
       vdss              0.140000
n.xdut.xr1.nr1:
    model              = xdut.xr1:res_rppd
       vsat             ?????????
n.xdut.xm2.nsg13_lv_pmos:
    model              = xdut.xm2:sg13g2_lv_pmos_psp
       vsat             0.0450000
        vds              0.175000
       vdss              0.130000
"""


def test_read_devices_drops_resistors(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(SHOW)
    devices = post.read_devices(path)
    assert list(devices) == ["n.xdut.xm1.nsg13_lv_nmos", "n.xdut.xm2.nsg13_lv_pmos"]
    assert devices["n.xdut.xm2.nsg13_lv_pmos"]["vsat"] == pytest.approx(0.045)


def test_read_devices_refuses_an_unknown_garbled_block(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(SHOW.replace("0.0450000", "?????????"))
    with pytest.raises(MeasurementError):
        post.read_devices(path)


def test_run_devices_counts_each_block_as_the_schematics_list_it(tmp_path):
    text = "".join((post.ROOT / "circuits" / f"{name}.sp").read_text() for name in post.CIRCUITS)
    (tmp_path / post.RUN_CELLS).write_text(text)
    devices, dummies = post.run_devices(tmp_path)
    assert len(devices) == len(re.findall(r"(?im)^x\S+\s.*\bsg13_lv_[np]mos\b", text))
    assert "xcmfb.xmta" in devices and "xcore.xmin1" in devices
    assert dummies == []


def run_cells(folder, cases, drop=None):
    text = (cases / "run_cells.spice").read_text()
    if drop:
        text = re.sub(rf"(?s)\.subckt {drop} .*?\.ends {drop}\n", "", text)
    (folder / post.RUN_CELLS).write_text(text)


def test_run_devices_names_extracted_fingers_and_shorted_dummies(tmp_path, cases):
    run_cells(tmp_path, cases)
    devices, dummies = post.run_devices(tmp_path)
    assert devices == ["xcmfb.x0", "xcmfb.x1", "xcmfb.x2", "xcmfb.x3", "xcmfb.x4",
                       "xcore.xmin1", "xtail.xmref", "xbias.xmhold"]
    assert dummies == ["xcmfb.x1", "xcmfb.x4"]


def test_run_devices_refuses_missing_cells(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.run_devices(tmp_path)


def test_run_devices_refuses_cells_without_a_block(tmp_path, cases):
    run_cells(tmp_path, cases, drop="pemcas_bias")
    with pytest.raises(MeasurementError, match="no subcircuit pemcas_bias"):
        post.run_devices(tmp_path)


RUN_SHOW = {
    "xcmfb.x0": (0.080, 0.200, 0.120),
    "xcmfb.x1": (-0.110, 0.000, 0.110),
    "xcmfb.x2": (0.070, 0.190, 0.120),
    "xcmfb.x3": (0.300, 0.420, 0.120),
    "xcmfb.x4": (-0.105, 0.000, 0.105),
    "xcore.xmin1": (0.065, 0.195, 0.130),
    "xtail.xmref": (0.150, 0.280, 0.130),
    "xbias.xmhold": (0.090, 0.200, 0.110),
}


def write_run_show(path, values):
    blocks = []
    for name, (vsat, vds, vdss) in values.items():
        kind = "pmos" if name == "xcmfb.x3" else "nmos"
        blocks.append(f"n.xota.{name}.nsg13_lv_{kind}:\n"
                      f"    model              = xota.{name}:sg13g2_lv_{kind}_psp\n"
                      f"       vsat             {vsat:.7f}\n"
                      f"        vds             {vds:.7f}\n"
                      f"       vdss             {vdss:.7f}\n")
    path.write_text("".join(blocks))


def test_margin_passes_over_shorted_dummies(tmp_path, cases, monkeypatch):
    run_cells(tmp_path, cases)
    write_run_show(tmp_path / "devices.txt", RUN_SHOW)
    monkeypatch.setattr(post, "EXCUSED", {})
    margin = post.margin_of_run(tmp_path / "devices.txt", "n.xota.")
    assert margin.vsat == pytest.approx(0.065)
    assert margin.device == "n.xota.xcore.xmin1.nsg13_lv_nmos"


def test_margin_refuses_a_device_missing_from_the_listing(tmp_path, cases, monkeypatch):
    run_cells(tmp_path, cases)
    write_run_show(tmp_path / "devices.txt", {key: value for key, value in RUN_SHOW.items() if key != "xcmfb.x2"})
    monkeypatch.setattr(post, "EXCUSED", {})
    with pytest.raises(MeasurementError, match="expected 6"):
        post.margin_of_run(tmp_path / "devices.txt", "n.xota.")


def test_excused_devices_are_in_the_schematics():
    for key in post.EXCUSED:
        block, device = key.split(".")
        text = (post.ROOT / "circuits" / f"pemcas_{block[1:]}.sp").read_text()
        assert re.search(rf"(?m)^{device}\s.*sg13_lv_[np]mos", text), key


def test_margin_refuses_a_missing_excused_device(tmp_path, cases, monkeypatch):
    run_cells(tmp_path, cases)
    path = tmp_path / "devices.txt"
    path.write_text(SHOW)
    monkeypatch.setattr(post, "EXCUSED", {"xm9": "not in the run"})
    with pytest.raises(MeasurementError, match="excused device xm9"):
        post.margin_of_run(path, "n.xdut.")


# -----------------------------------------------------------------------------
# Settle bench
# -----------------------------------------------------------------------------

def settle_run(folder, tau, gain, sign_second=-1.0):
    edges, ends, step = (100e-9, 600e-9), (500e-9, 1000e-9), 0.125
    time = np.unique(np.concatenate([np.linspace(0, 1e-6, 4001), np.array(edges)]))
    output = np.zeros_like(time)
    for edge, end, sign in zip(edges, ends, (1.0, sign_second)):
        inside = (time >= edge) & (time <= end)
        output[inside] = sign * gain * step * (1 - np.exp(-(time[inside] - edge) / tau))
    write_table(folder / "settle.txt", ["time", "v(outp)", "v(outn)"], [time, output / 2, -output / 2])
    (folder / "run.log").write_text(
        f"edge_first_s = {edges[0]}\nend_first_s = {ends[0]}\n"
        f"edge_second_s = {edges[1]}\nend_second_s = {ends[1]}\nstep_in_v = {step}\n")


def test_settle_bench_gives_the_rc_answer(tmp_path, capsys):
    settle_run(tmp_path, 5e-9, 1.98)
    post.settle_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(5 * np.log(1000), rel=0.01)
    assert found["closed_gain"] == pytest.approx(1.98, abs=1e-4)


def test_settle_bench_sees_a_wrong_sign(tmp_path, capsys):
    settle_run(tmp_path, 5e-9, 1.98, sign_second=+1.0)
    post.settle_bench(tmp_path)
    assert figures(capsys.readouterr().out)["closed_gain"] == pytest.approx(-1.98, abs=1e-4)


# -----------------------------------------------------------------------------
# Gain bench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [5.5, -5.5])
def test_gain_bench_refuses_a_summing_node_off_vicm(tmp_path, error):
    (tmp_path / "run.log").write_text(f"input_cm_error_mv = {error}\noffset_mv = 0.1\n")
    with pytest.raises(MeasurementError, match="from VICM"):
        post.gain_bench(tmp_path)


# -----------------------------------------------------------------------------
# Swing bench
# -----------------------------------------------------------------------------

def swing_run(folder, maximum):
    control = np.linspace(0, 0.5, 201)
    for name, sign in (("swing_high.txt", 1.0), ("swing_low.txt", -1.0)):
        output = sign * maximum * np.tanh(control / maximum)
        vid = sign * maximum * np.arctanh(np.clip(np.abs(output) / maximum, 0, 1 - 1e-12)) / 1000
        write_table(folder / name, ["v-sweep", "v(outp)", "v(outn)", "v(sump)", "v(sumn)"],
                    [control, 0.7 + output / 2, 0.7 - output / 2, 0.55 + vid / 2, 0.55 - vid / 2])


def test_swing_bench_joins_both_halves(tmp_path, capsys):
    swing_run(tmp_path, 0.6)
    (tmp_path / "run.log").write_text("input_cm_error_mv = 0.02\n")
    post.swing_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    # the slope 1000*sech(x)^2 falls to 55 dB at the same |x| on both sides
    limit = np.arccosh(np.sqrt(1000 / 10 ** (55 / 20)))
    expected = 2 * 0.6 * np.tanh(limit)
    assert found["swing_vpp"] == pytest.approx(expected, rel=0.02)
    assert found["swing_low_v"] == pytest.approx(-found["swing_high_v"], rel=0.02)
    assert found["swing_pass"] == (1.0 if expected >= 0.6 else 0.0)


# -----------------------------------------------------------------------------
# Startup bench
# -----------------------------------------------------------------------------

def startup_run(folder, alive):
    time = np.linspace(0, 41e-6, 4101)
    supply = np.minimum(time / 1e-6, 1.0) * 1.2
    after = np.clip(time - 1e-6, 0, None)
    margin = 0.21 * (1 - np.exp(-after / 2e-6)) if alive else np.zeros_like(time)
    output_cm = 0.696 - (0.3 * np.exp(-after / 3e-6) if alive else np.full_like(time, 0.5))
    write_table(folder / "startup.txt",
                ["time", "v(vdda)", "v(outp)", "v(outn)", "v(xstage.xota.vocm)", "v(xstage.xota.xbias.tailref)"],
                [time, supply, output_cm, output_cm, np.full_like(time, 0.696), margin])


def test_startup_bench_times_a_live_circuit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    startup_run(tmp_path, alive=True)
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    t90 = 0.9e-6
    expected = 1e-6 + 3e-6 * np.log(0.3 / 10e-3) - t90
    assert found["start_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert found["ocm_error_mv"] < 1e-3


def test_startup_bench_fails_a_dead_circuit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    startup_run(tmp_path, alive=False)
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_us"] > 20
    assert found["bias_start_us"] > 20
    assert found["ocm_error_mv"] == pytest.approx(500, rel=1e-6)


def test_startup_bench_needs_the_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    startup_run(tmp_path, alive=True)
    with pytest.raises(MeasurementError):
        post.startup_bench(tmp_path)


@pytest.mark.parametrize("error", [6.0, -6.0])
def test_swing_bench_refuses_a_summing_node_off_vicm(tmp_path, error):
    swing_run(tmp_path, 0.6)
    (tmp_path / "run.log").write_text(f"input_cm_error_mv = {error}\n")
    with pytest.raises(MeasurementError, match="from VICM"):
        post.swing_bench(tmp_path)
