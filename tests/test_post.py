# =============================================================================
# test_post.py  Figures of the settle, gain, swing and startup benches
# =============================================================================

import re

import numpy as np
import pytest

from pemcas import post, saturation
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


def schematic_cells(folder):
    """The cells of a run on the schematics, as signoff lists them beside the listing."""
    text = "".join((post.ROOT / "circuits" / f"{name}.sp").read_text() for name in post.CIRCUITS)
    (folder / post.RUN_CELLS).write_text(text)
    return text


def test_run_devices_counts_each_block_as_the_schematics_list_it(tmp_path):
    text = schematic_cells(tmp_path)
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
    assert devices == ["xcore.x0", "xcore.x1", "xcore.x2", "xcore.x3", "xcore.x4", "xcore.x5",
                       "xtail.xmts", "xbias.xmhold", "xcmfb.xmta"]
    assert dummies == ["xcore.x2", "xcore.x5"]


def test_run_devices_refuses_missing_cells(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.run_devices(tmp_path)


def test_run_devices_refuses_cells_without_a_block(tmp_path, cases):
    run_cells(tmp_path, cases, drop="pemcas_bias")
    with pytest.raises(MeasurementError, match="no subcircuit pemcas_bias"):
        post.run_devices(tmp_path)


def test_run_names_find_the_fingers_of_a_drawn_device(tmp_path, cases):
    run_cells(tmp_path, cases)
    assert post.run_names(tmp_path, ["xcore.xmin1", "xcore.xmin2"]) == ["xcore.x0", "xcore.x3", "xcore.x1"]
    assert post.run_names(tmp_path, ["xtail.xmts"]) == ["xtail.xmts"]


def test_run_names_refuse_a_device_with_no_fingers(tmp_path, cases):
    run_cells(tmp_path, cases)
    with pytest.raises(MeasurementError, match="xcore.xmlf1 is listed 0 times"):
        post.run_names(tmp_path, ["xcore.xmlf1"])


RUN_SHOW = {
    "xcore.x0": (0.080, 0.200, 0.120),
    "xcore.x1": (0.070, 0.190, 0.120),
    "xcore.x2": (-0.110, 0.000, 0.110),
    "xcore.x3": (0.075, 0.195, 0.120),
    "xcore.x4": (0.300, 0.420, 0.120),
    "xcore.x5": (-0.105, 0.000, 0.105),
    "xtail.xmts": (0.065, 0.195, 0.130),
    "xbias.xmhold": (0.090, 0.200, 0.110),
    "xcmfb.xmta": (0.150, 0.280, 0.130),
}


def write_run_show(path, values):
    blocks = []
    for name, (vsat, vds, vdss) in values.items():
        kind = "pmos" if name == "xcore.x4" else "nmos"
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
    assert margin.device == "n.xota.xtail.xmts.nsg13_lv_nmos"


def test_margin_refuses_a_device_missing_from_the_listing(tmp_path, cases, monkeypatch):
    run_cells(tmp_path, cases)
    write_run_show(tmp_path / "devices.txt", {key: value for key, value in RUN_SHOW.items() if key != "xcore.x1"})
    monkeypatch.setattr(post, "EXCUSED", {})
    with pytest.raises(MeasurementError, match="expected 7"):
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
# Margin levels
# -----------------------------------------------------------------------------

PREFIX = "n.xstage.xota."


@pytest.mark.parametrize("case, expected", [
    ("level_devices_fast.txt", {"tail": 95.3, "input": 87.9, "load": 109.0}),
    ("level_devices_slow.txt", {"tail": 72.0, "input": 52.8, "load": 78.0}),
])
def test_level_figures_of_known_listings(cases, tmp_path, case, expected):
    schematic_cells(tmp_path)
    found = post.level_figures(cases / case, PREFIX, tmp_path)
    assert set(found) == {f"{level}_{kind}" for level in expected for kind in ("margin_mv", "level_error_mv")}
    for level, margin_mv in expected.items():
        assert found[f"{level}_margin_mv"] == pytest.approx(margin_mv, abs=1e-6)
        assert found[f"{level}_level_error_mv"] == pytest.approx(margin_mv - 60.0, abs=1e-6)


def test_off_tail_fingers_do_not_count(cases):
    # In the slow listing the fast fingers leak 0.1 uA with a vsat below the slow part's
    devices = post.read_devices(cases / "level_devices_slow.txt")
    everything = saturation.level_margin(devices, PREFIX, ["xtail.xmts", "xtail.xmtf"])
    conducting = saturation.level_margin(devices, PREFIX, ["xtail.xmts", "xtail.xmtf"], conducting_only=True)
    assert everything.device == PREFIX + "xtail.xmtf.nsg13_lv_nmos"
    assert conducting == (pytest.approx(0.072), PREFIX + "xtail.xmts.nsg13_lv_nmos")


def remove_block(text, device):
    lines = text.splitlines()
    start = lines.index(f"{PREFIX}{device}.nsg13_lv_nmos:")
    end = next((k for k in range(start + 1, len(lines)) if not lines[k][0].isspace()), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


@pytest.mark.parametrize("device", ["xcore.xmin2", "xtail.xmtf", "xtail.xmts"])
def test_level_figures_refuse_a_missing_device(cases, tmp_path, device):
    schematic_cells(tmp_path)
    path = tmp_path / "devices.txt"
    path.write_text(remove_block((cases / "level_devices_fast.txt").read_text(), device))
    with pytest.raises(MeasurementError, match=f"{device} is listed 0 times"):
        post.level_figures(path, PREFIX)


def test_level_figures_refuse_a_listing_without_currents(cases, tmp_path):
    schematic_cells(tmp_path)
    path = tmp_path / "devices.txt"
    text = (cases / "level_devices_fast.txt").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.strip().startswith("ids")) + "\n")
    with pytest.raises(MeasurementError, match="has no ids"):
        post.level_figures(path, PREFIX)


def test_level_refuses_a_dead_tail(cases):
    devices = post.read_devices(cases / "level_devices_fast.txt")
    for key in ("xtail.xmts", "xtail.xmtf"):
        devices[f"{PREFIX}{key}.nsg13_lv_nmos"]["ids"] = 0.0
    with pytest.raises(MeasurementError, match="conducts"):
        saturation.level_margin(devices, PREFIX, ["xtail.xmts", "xtail.xmtf"], conducting_only=True)


def test_level_refuses_a_garbled_vsat(cases, tmp_path):
    schematic_cells(tmp_path)
    path = tmp_path / "devices.txt"
    path.write_text((cases / "level_devices_fast.txt").read_text().replace("0.0879", "0.0979", 1))
    with pytest.raises(MeasurementError, match="differs from vds - vdss"):
        post.level_figures(path, PREFIX)


def test_level_refuses_a_missing_listing(tmp_path):
    schematic_cells(tmp_path)
    with pytest.raises(MeasurementError, match="not found"):
        post.level_figures(tmp_path / "devices.txt", PREFIX)


# -----------------------------------------------------------------------------
# Settle bench
# -----------------------------------------------------------------------------

EDGES = (100e-9, 600e-9, 1100e-9, 1600e-9, 1800e-9)
ENDS  = (500e-9, 1000e-9, 1500e-9, 1700e-9, 2200e-9)


def settle_run(folder, tau, gain, sign_second=-1.0, tau_full=None, after_error=0.0, log=None):
    """Five phases: the two normal steps, the full-swing step, a clipped overload and the normal step again."""
    step, full_step = 0.125, 0.15
    tau_full = tau if tau_full is None else tau_full
    time = np.unique(np.concatenate([np.linspace(0, 2.2e-6, 8801), np.array(EDGES)]))
    output = np.zeros_like(time)
    phases = [(1.0, step, tau, 0.0), (sign_second, step, tau, 0.0), (1.0, full_step, tau_full, 0.0),
              (1.0, 0.5, tau, 0.0), (1.0, step, tau, after_error)]
    for edge, end, (sign, size, constant, error) in zip(EDGES, ENDS, phases):
        inside = (time >= edge) & (time <= end * (1 + 1e-9))
        output[inside] = sign * gain * size * (1 + error) * (1 - np.exp(-(time[inside] - edge) / constant))
    write_table(folder / "settle.txt", ["time", "v(outp)", "v(outn)"], [time, output / 2, -output / 2])
    names = ["edge_first_s", "end_first_s", "edge_second_s", "end_second_s", None, None, "edge_after_s", "end_after_s"]
    values = [EDGES[0], ENDS[0], EDGES[1], ENDS[1], None, None, EDGES[4], ENDS[4]]
    text = "".join(f"{name} = {value}\n" for name, value in zip(names, values) if name)
    text += f"step_in_v = {step}\nedge_full_s = {EDGES[2]}\nend_full_s = {ENDS[2]}\nstep_full_v = {full_step}\n"
    (folder / "run.log").write_text(text if log is None else log(text))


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


def test_full_swing_step_gives_its_own_rc_answer(tmp_path, capsys):
    settle_run(tmp_path, 5e-9, 1.98, tau_full=12e-9)
    post.settle_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_full_ns"] == pytest.approx(12 * np.log(1000), rel=0.01)
    assert found["settle_ns"] == pytest.approx(5 * np.log(1000), rel=0.01)
    assert found["full_gain"] == pytest.approx(1.98, abs=1e-4)


@pytest.mark.parametrize("error", [0.004, -0.004])
def test_overload_error_is_the_step_after_against_the_first(tmp_path, capsys, error):
    settle_run(tmp_path, 5e-9, 1.98, after_error=error)
    post.settle_bench(tmp_path)
    assert figures(capsys.readouterr().out)["overload_error_pct"] == pytest.approx(0.4, rel=1e-3)


def test_overload_error_of_a_clean_run_is_zero(tmp_path):
    settle_run(tmp_path, 5e-9, 1.98)
    assert post.settle_phase_figures(tmp_path)["overload_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("edge_after_s = 1.8e-06\n", ""),
    lambda text: text.replace("step_full_v = 0.15", "step_full_v = failed"),
    lambda text: text.replace("end_after_s = 2.2e-06", "end_after_s = 2.1e-06"),
    lambda text: text.replace("edge_full_s = 1.1e-06", "edge_full_s = 3e-07"),
])
def test_phase_figures_refuse_a_missing_garbled_or_misplaced_phase(tmp_path, change):
    settle_run(tmp_path, 5e-9, 1.98, log=change)
    with pytest.raises(MeasurementError):
        post.settle_phase_figures(tmp_path)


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

STARTUP_NAMES = ["time", "v(vdda)", "v(outp)", "v(outn)", "v(xstage.xota.vocm)", "v(xstage.xota.tail)",
                 "v(xstage.xota.vdn)", "@n.xstage.xota.xtail.xmts.nsg13_lv_nmos[vdss]"]

# vdss of the tail and input devices at ss, -20 C and 85 C, from the headroom budget
VDSS_AT = {-20: (0.100, 0.113), 85: (0.137, 0.152)}

RUN_S   = 41e-6
RAMP_S  = 1e-6
T90_S   = 0.9e-6
TAU_TAIL, TAU_VDN, TAU_OCM = 2e-6, 2.5e-6, 3e-6


def write_end_devices(folder, vdss_input):
    """The input pair's vdss in the listing at the end of a run on the schematics."""
    blocks = []
    for name in ("xmin1", "xmin2"):
        blocks.append(f"n.xstage.xota.xcore.{name}.nsg13_lv_nmos:\n"
                      f"    model              = xstage.xota.xcore.{name}:sg13g2_lv_nmos_psp\n"
                      f"       vdss             {vdss_input:.7f}\n")
    (folder / post.END_DEVICES).write_text("".join(blocks))


def startup_run(folder, alive=True, vdss=(0.117, 0.131), tail_offset=0.0, fixed=None, tau_tail=TAU_TAIL):
    """A supply ramp whose bias levels approach vdss + 60 mV as single exponentials.

    The devices' vdss starts from its weak-inversion value and settles four
    times faster than the levels. fixed = (TAIL, VDN) holds the levels at
    given end values whatever vdss is, and tail_offset lifts TAIL off its level.
    """
    schematic_cells(folder)
    write_end_devices(folder, vdss[1])
    time = np.linspace(0, RUN_S, 4101)
    supply = np.minimum(time / RAMP_S, 1.0) * 1.2
    after = np.clip(time - RAMP_S, 0, None)
    vdss_tail = vdss[0] - (vdss[0] - 0.108) * np.exp(-after / 0.5e-6)
    vdss_input = vdss[1] - (vdss[1] - 0.110) * np.exp(-after / 0.5e-6)

    tail_level = vdss_tail + 0.06 if fixed is None else np.full_like(time, fixed[0])
    tail = tail_level + tail_offset - (tail_level[0] + tail_offset) * np.exp(-after / tau_tail)
    vdn_level = tail + vdss_input + 0.06 if fixed is None else np.full_like(time, fixed[1])
    vdn = vdn_level - 0.4 * np.exp(-after / TAU_VDN)
    output_cm = 0.696 - 0.3 * np.exp(-after / TAU_OCM)
    if not alive:
        tail, vdn, output_cm = np.zeros_like(time), np.zeros_like(time), np.full_like(time, 0.196)
    write_table(folder / "startup.txt", STARTUP_NAMES,
                [time, supply, output_cm, output_cm, np.full_like(time, 0.696), tail, vdn, vdss_tail])


def test_startup_bench_times_a_live_circuit(tmp_path, capsys):
    startup_run(tmp_path)
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    after_ramp = RAMP_S - T90_S
    assert found["bias_start_us"] == pytest.approx((after_ramp + TAU_VDN * np.log(0.4 / 20e-3)) * 1e6, rel=0.01)
    assert found["start_us"] == pytest.approx((after_ramp + TAU_OCM * np.log(0.3 / 10e-3)) * 1e6, rel=0.01)
    assert abs(found["tail_level_end_mv"]) < 1e-3
    assert abs(found["vdn_level_end_mv"]) < 1e-3
    assert found["ocm_error_mv"] < 1e-3


def test_startup_bench_times_the_slower_level(tmp_path, capsys):
    # TAIL starts 0.168 V below its level and now settles after VDN
    startup_run(tmp_path, tau_tail=5e-6)
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    tail_s = RAMP_S - T90_S + 5e-6 * np.log(0.168 / 20e-3)
    assert found["bias_start_us"] == pytest.approx(tail_s * 1e6, rel=0.01)
    assert found["start_us"] == pytest.approx(found["bias_start_us"])


def test_startup_bench_level_never_reached(tmp_path, capsys):
    startup_run(tmp_path, tail_offset=25e-3)
    post.startup_bench(tmp_path)
    captured = capsys.readouterr()
    found = figures(captured.out)
    assert found["bias_start_us"] == pytest.approx((RUN_S - T90_S) * 1e6)
    assert found["start_us"] == pytest.approx((RUN_S - T90_S) * 1e6)
    assert found["tail_level_end_mv"] == pytest.approx(25.0, abs=1e-3)
    assert "tail_level never settles" in captured.err


def test_startup_bench_fails_a_dead_circuit(tmp_path, capsys):
    startup_run(tmp_path, alive=False)
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_us"] > 20
    assert found["bias_start_us"] > 20
    assert found["ocm_error_mv"] == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("temperature", sorted(VDSS_AT))
def test_startup_target_follows_temperature(tmp_path, capsys, temperature):
    startup_run(tmp_path, vdss=VDSS_AT[temperature])
    post.startup_bench(tmp_path)
    assert figures(capsys.readouterr().out)["bias_start_us"] < 10


@pytest.mark.parametrize("temperature, started", [(85, True), (-20, False)])
def test_startup_fixed_levels_miss_the_cold_end(tmp_path, capsys, temperature, started):
    # Levels that are right at 85 C sit 37 mV high at -20 C
    tail_hot, input_hot = VDSS_AT[85]
    startup_run(tmp_path, vdss=VDSS_AT[temperature],
                fixed=(tail_hot + 0.06, tail_hot + 0.06 + input_hot + 0.06))
    post.startup_bench(tmp_path)
    found = figures(capsys.readouterr().out)
    assert (found["bias_start_us"] < 10) == started
    expected_error = 0.0 if started else (tail_hot - VDSS_AT[-20][0]) * 1e3
    assert found["tail_level_end_mv"] == pytest.approx(expected_error, abs=0.01)


def test_startup_bench_refuses_a_missing_vdss(tmp_path):
    startup_run(tmp_path)
    path = tmp_path / post.END_DEVICES
    path.write_text(path.read_text().replace("xmin2.nsg13_lv_nmos:", "xmin3.nsg13_lv_nmos:", 1))
    with pytest.raises(MeasurementError, match="device xcore.xmin2 is listed 0 times"):
        post.startup_bench(tmp_path)


def test_startup_bench_takes_the_larger_vdss_of_the_pair(tmp_path, capsys):
    startup_run(tmp_path)
    path = tmp_path / post.END_DEVICES
    path.write_text(path.read_text().replace("0.1310000", "0.1410000", 1))
    post.startup_bench(tmp_path)
    assert figures(capsys.readouterr().out)["vdn_level_end_mv"] == pytest.approx(-10.0, abs=1e-3)


def test_startup_bench_refuses_a_garbled_vdss(tmp_path):
    startup_run(tmp_path)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[7] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="NaN"):
        post.startup_bench(tmp_path)


def test_startup_bench_refuses_a_zero_vdss(tmp_path):
    startup_run(tmp_path, vdss=(0.117, 0.131))
    write_end_devices(tmp_path, 0.0)
    with pytest.raises(MeasurementError, match="vdss under VDN .* not positive"):
        post.startup_bench(tmp_path)


def test_startup_bench_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        post.startup_bench(tmp_path)


@pytest.mark.parametrize("error", [6.0, -6.0])
def test_swing_bench_refuses_a_summing_node_off_vicm(tmp_path, error):
    swing_run(tmp_path, 0.6)
    (tmp_path / "run.log").write_text(f"input_cm_error_mv = {error}\n")
    with pytest.raises(MeasurementError, match="from VICM"):
        post.swing_bench(tmp_path)
