# =============================================================================
# test_model_fit.py  Model fit on known amplifiers and broken runs
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from pemcas import model_bench, model_fit
from pemcas.waveform import MeasurementError

FREQ = np.logspace(3, 10, 141)

# a known single-stage amplifier with a second pole
GM = 2.0e-3
ROUT = 2.0e6
COUT = 380e-15
TAU2 = 0.25e-9
CIN = 350e-15
GCM = 340e-6
TAUCM = 9e-9
ISR = 120e-6
VOCM = 0.65


def known_impedance():
    omega = 2 * np.pi * FREQ
    return ROUT / (1 + 1j * omega * ROUT * COUT)


def known_gain():
    omega = 2 * np.pi * FREQ
    return GM * known_impedance() / (1 + 1j * omega * TAU2)


def two_runs(loop_share=0.3):
    """vod and vid of the voltage run and the current run, with some loop left."""
    gain = known_gain()
    impedance = known_impedance()
    vid_voltage = np.full(FREQ.size, 1.0 + 0j) * (1 - loop_share / (1 + FREQ / 1e4))
    vod_voltage = gain * vid_voltage
    vid_current = -loop_share * np.ones(FREQ.size) / (1 + FREQ / 1e4) * 1e-3
    vod_current = gain * vid_current + impedance * 1.0
    return vod_voltage, vid_voltage, vod_current, vid_current


# =============================================================================
# Small signal
# =============================================================================

def test_impedance_and_gain_recovered_despite_loop():
    gain, impedance = model_fit.output_impedance(FREQ, *two_runs(), current=1.0)
    assert np.allclose(gain, known_gain(), rtol=1e-9)
    assert np.allclose(impedance, known_impedance(), rtol=1e-9)


def test_first_order_output_recovered():
    rout, cout = model_fit.fit_output(FREQ, known_impedance())
    assert rout == pytest.approx(ROUT, rel=0.01)
    assert cout == pytest.approx(COUT, rel=0.02)


def test_transconductance_and_pole_recovered():
    gm, tau2 = model_fit.fit_transconductance(FREQ, known_gain(), known_impedance())
    assert gm == pytest.approx(GM, rel=0.01)
    assert tau2 == pytest.approx(TAU2, rel=0.03)


def test_doubled_pole_is_seen():
    omega = 2 * np.pi * FREQ
    gain = GM * known_impedance() / (1 + 1j * omega * 2 * TAU2)
    _, tau2 = model_fit.fit_transconductance(FREQ, gain, known_impedance())
    assert tau2 == pytest.approx(2 * TAU2, rel=0.03)


def test_input_capacitance_recovered():
    admittance = 1j * 2 * np.pi * FREQ * CIN
    assert model_fit.fit_input(FREQ, admittance) == pytest.approx(CIN, rel=0.01)


def test_common_mode_loop_recovered():
    omega = 2 * np.pi * FREQ
    admittance = 1 / ROUT + 1j * omega * COUT + GCM / (1 + 1j * omega * TAUCM)
    gcm, taucm = model_fit.fit_common(FREQ, 1 / admittance, ROUT, COUT)
    assert gcm == pytest.approx(GCM, rel=0.01)
    assert taucm == pytest.approx(TAUCM, rel=0.03)


def test_flat_transconductance_fails():
    flat = GM * known_impedance()
    with pytest.raises(MeasurementError, match="no pole"):
        model_fit.fit_transconductance(FREQ[:40], flat[:40], known_impedance()[:40])


def test_band_outside_data_fails():
    low = FREQ < 1e6
    with pytest.raises(MeasurementError, match="fewer than 3 points"):
        model_fit.fit_output(FREQ[low], known_impedance()[low])


def test_decreasing_frequency_fails():
    with pytest.raises(MeasurementError, match="increasing"):
        model_fit.fit_output(FREQ[::-1], known_impedance())


# =============================================================================
# Large signal
# =============================================================================

def test_slew_limit_recovered():
    vid = np.linspace(-0.4, 0.4, 201)
    side = ISR * np.tanh(GM * vid / (2 * ISR))
    assert model_fit.fit_slew(vid, side, GM) == pytest.approx(ISR, rel=0.01)


def test_halved_slew_limit_is_seen():
    vid = np.linspace(-0.4, 0.4, 201)
    side = ISR / 2 * np.tanh(GM * vid / ISR)
    assert model_fit.fit_slew(vid, side, GM) == pytest.approx(ISR / 2, rel=0.01)


def test_one_sided_sweep_fails():
    vid = np.linspace(0.0, 0.4, 101)
    with pytest.raises(MeasurementError, match="cross zero"):
        model_fit.fit_slew(vid, ISR * np.tanh(GM * vid / (2 * ISR)), GM)


def test_clip_recovered_from_held_sweep():
    vod = np.linspace(-1, 1, 201)
    vhi, vlo, vclip = VOCM + 0.25, VOCM - 0.25, 0.02

    # side current of the model's held sweep, integrated from its conductance
    gain = model_fit.model_held_gain(vod, GM, ROUT, VOCM, vhi, vlo, vclip)
    conductance = GM / 2 / gain
    rest = -np.concatenate(([0.0], np.cumsum(0.5 * (conductance[1:] + conductance[:-1]) * np.diff(vod))))
    step = rest + GM / 2 * 1e-3
    held = model_fit.held_gain(vod, rest, step, 1e-3)
    assert np.allclose(held[1:-1], gain[1:-1], rtol=0.02)

    high, low, width = model_fit.fit_clip(vod, held, GM, ROUT, VOCM)
    assert high == pytest.approx(vhi, abs=5e-3)
    assert low == pytest.approx(vlo, abs=5e-3)
    assert width == pytest.approx(vclip, rel=0.1)


def test_gain_that_never_falls_fails():
    vod = np.linspace(-1, 1, 201)
    with pytest.raises(MeasurementError, match="falls off too little"):
        model_fit.fit_clip(vod, np.full(vod.size, GM * ROUT), GM, ROUT, VOCM)


def test_negative_output_conductance_fails():
    vod = np.linspace(-1, 1, 201)
    rest = 1e-6 * vod
    with pytest.raises(MeasurementError, match="not positive"):
        model_fit.held_gain(vod, rest, rest + 1e-6, 1e-3)


# =============================================================================
# Comparison
# =============================================================================

@pytest.mark.parametrize("model_ns, transistor_ns, expected", [
    (23.0, 20.0, 15.0),
    (17.0, 20.0, 15.0),
    (40.0, 20.0, 100.0),
    (20.0, 40.0, 50.0),
])
def test_settle_error_both_signs(model_ns, transistor_ns, expected):
    assert model_fit.settle_error_pct(model_ns, transistor_ns) == pytest.approx(expected)


@pytest.mark.parametrize("model_ns, transistor_ns", [(0.0, 20.0), (20.0, -1.0), (float("nan"), 20.0)])
def test_settle_error_rejects_bad_times(model_ns, transistor_ns):
    with pytest.raises(MeasurementError):
        model_fit.settle_error_pct(model_ns, transistor_ns)


# =============================================================================
# Runs
# =============================================================================

def test_missing_line_in_deck_fails():
    with pytest.raises(MeasurementError, match="0 lines match"):
        model_bench.substitute("* title\n.end\n", [(r"^\.param fast = 1$", ".param fast = 0")], "deck")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        model_bench.fit_mode(tmp_path / "ac", tmp_path / "dc")


def test_garbled_table_fails(tmp_path):
    ac = tmp_path / "ac"
    ac.mkdir()
    names = ["vocm_v", "vicm_v", "iref_pin_a", "iref_v", "mode_pin_a", "mode_v", "supply_a"]
    (ac / "run.log").write_text("".join(f"{name} = 1.0e-3\n" for name in names))
    (ac / "ac_input.txt").write_text("frequency vid vid vod\n1e3 0.5 zero 1\n")
    with pytest.raises(MeasurementError):
        model_bench.fit_mode(ac, tmp_path / "dc")


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.run(tmp_path / "broken", "* broken deck\nx1 a b nothing\n.tran 1n 10n\n.end\n")


def test_bench_without_run_folder_exits_nonzero(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "pemcas.model_bench"], env=environment,
                            capture_output=True, text=True, cwd=model_bench.ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_cards_carry_their_origin(tmp_path):
    run = tmp_path / "runs" / "spec" / "model" / "ss_hot_fast_1"
    run.mkdir(parents=True)
    (run / model_bench.MODEL_CARD).write_text(f".model {model_bench.MODEL_NAME} pemcas_ota\n+ gm_fast=1e-3\n")
    assert model_bench.cards(tmp_path / "runs", tmp_path / "cards", "make model-cards", "abc1234") == 1
    text = (tmp_path / "cards" / "pemcas_ota_ss_hot.sp").read_text()
    assert "abc1234, corner ss_hot" in text
    assert "+ gm_fast=1e-3" in text


def test_cards_refuse_an_empty_run(tmp_path):
    with pytest.raises(MeasurementError, match="no fitted card"):
        model_bench.cards(tmp_path, tmp_path / "cards", "make model-cards", "abc1234")


def test_card_carries_the_fit_clip_gain():
    fit = model_fit.ModeFit(gm=2e-3, isr=1e-4, rout=2e6, cout=4e-13, tau2=2e-10, cin=3e-13, gcm=3e-4,
                            taucm=1e-8, vocm=0.65, vicm=0.5, vhi=0.9, vlo=0.4, vclip=0.02, idd=5e-4)
    card = model_bench.model_card({"fast": fit, "slow": fit}, {"rvicm": 3e4})
    assert f"+ a_clip={10 ** (model_fit.CLIP_LIMIT_DB / 20):.9g}" in card
    assert "+ gm_slow=0.002" in card and "+ rvicm=30000" in card
