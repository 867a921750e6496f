# =============================================================================
# test_settle_steps.py  Tests of the settling against step size
# =============================================================================

import numpy as np
import pytest

from pemcas import settle_steps
from pemcas.settle_steps import holds_to, step_settling
from pemcas.waveform import MeasurementError

PERIOD  = 507e-9
EDGE    = 105e-9
AMPLIFY = 400e-9
STEPS   = [0.1 * (index + 1) for index in range(settle_steps.STEP_COUNT)]


def cycles(taus, steps=STEPS):
    """Differential output of the clocked stage, each step settling with its own time constant."""
    time = np.linspace(0.0, len(steps) * PERIOD, len(steps) * 4000 + 1)
    output = np.zeros(time.size)
    for index, (tau, step) in enumerate(zip(taus, steps)):
        edge = EDGE + index * PERIOD
        inside = (time >= edge) & (time <= edge + AMPLIFY + 2e-9)
        output[inside] = step * (1 - np.exp(-(time[inside] - edge) / tau))
    return time, output


def write_run(folder, taus, fast=1, steps=STEPS):
    time, output = cycles(taus, steps)
    rows = "\n".join(f"{t:.12e} {v / 2:.12e} {-v / 2:.12e}" for t, v in zip(time, output))
    (folder / settle_steps.WAVEFORMS).write_text(" time v(outp) v(outn)\n" + rows + "\n")
    log = f"period_s = {PERIOD}\nfirst_edge_s = {EDGE}\namplify_s = {AMPLIFY}\nfast_mode = {fast}\n"
    log += "".join(f"step{index + 1}_v = {step}\n" for index, step in enumerate(steps))
    (folder / "run.log").write_text(log)


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def test_each_step_gives_its_rc_answer():
    taus = [2e-9 * (index + 1) for index in range(settle_steps.STEP_COUNT)]
    times = step_settling(*cycles(taus), EDGE, PERIOD, AMPLIFY)
    assert times == pytest.approx([tau * np.log(1000) for tau in taus], rel=0.01)


def test_a_step_still_moving_at_the_end_reads_none():
    taus = [5e-9] * settle_steps.STEP_COUNT
    taus[6] = 150e-9
    times = step_settling(*cycles(taus), EDGE, PERIOD, AMPLIFY)
    assert times[6] is None
    assert times[5] == pytest.approx(5e-9 * np.log(1000), rel=0.01)


def test_a_phase_that_does_not_fit_fails():
    with pytest.raises(MeasurementError, match="does not fit"):
        step_settling(*cycles([5e-9] * 9), EDGE, PERIOD, 2 * PERIOD)


def test_a_run_past_its_data_fails():
    time, output = cycles([5e-9] * 9)
    keep = time < 8 * PERIOD
    with pytest.raises(MeasurementError):
        step_settling(time[keep], output[keep], EDGE, PERIOD, AMPLIFY)


def test_run_figures_read_the_folder(tmp_path):
    write_run(tmp_path, [5e-9] * 9)
    steps, times = settle_steps.run_figures(tmp_path)
    assert steps == pytest.approx(STEPS)
    assert times[0] == pytest.approx(5e-9 * np.log(1000), rel=0.01)


def test_run_figures_refuse_a_missing_step(tmp_path):
    write_run(tmp_path, [5e-9] * 9)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("step4_v = 0.4\n", ""))
    with pytest.raises(MeasurementError, match="step4_v"):
        settle_steps.run_figures(tmp_path)


# -----------------------------------------------------------------------------
# Target
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("times, held", [
    ([60.0, 80.0, 99.0, 100.0, 500.0], True),
    ([60.0, 80.0, 101.0, 90.0, 50.0], False),
    ([60.0, 80.0, 90.0, None, 50.0], False),
    ([101.0, 80.0, 90.0, 95.0, 50.0], False),
])
def test_holds_to_judges_steps_up_to_the_target_alone(times, held):
    assert holds_to([0.1, 0.2, 0.3, 0.4, 0.5], times, 50.0) is held


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def corner_runs(root, corner, fast_taus, slow_taus):
    for fast, taus in ((1, fast_taus), (0, slow_taus)):
        folder = root / corner / "spec" / settle_steps.BENCH / f"{corner}_fast_{fast}"
        folder.mkdir(parents=True)
        write_run(folder, taus, fast)
        steps, times = settle_steps.run_figures(folder)
        lines = [f"step{index}_v = {step:.6g}" for index, step in enumerate(steps, start=1)]
        lines += [f"settle{index}_ns = {time * 1e9:.6g}" for index, time in enumerate(times, start=1) if time]
        lines += [f"step {index} of {step:g} V is {settle_steps.UNSETTLED}"
                  for index, (step, time) in enumerate(zip(steps, times), start=1) if time is None]
        (folder / settle_steps.POST_LOG).write_text("\n".join(lines) + "\n")


def test_table_marks_where_the_target_holds(tmp_path):
    slow_fast = [5e-9] * 9
    slow_fast[3] = 16e-9
    corner_runs(tmp_path, "ss_cold", slow_fast, [10e-9] * 9)
    corner_runs(tmp_path, "ss_hot", [5e-9] * 9, [10e-9] * 9)
    markdown, png = tmp_path / "steps.md", tmp_path / "steps.png"
    settle_steps.table(tmp_path, markdown, png, "signoff sim ...", "abc1234", ["ss_cold", "ss_hot"])
    text = markdown.read_text()
    assert "commit abc1234" in text
    assert f"**{16 * np.log(1000):.1f}**" in text
    assert "and not at ss_cold fast." in text
    assert png.stat().st_size > 0


def test_table_refuses_a_corner_without_runs(tmp_path):
    corner_runs(tmp_path, "ss_cold", [5e-9] * 9, [10e-9] * 9)
    with pytest.raises(MeasurementError, match="no runs"):
        settle_steps.table(tmp_path, tmp_path / "a.md", tmp_path / "a.png", "c", "abc1234", ["ss_cold", "ss_hot"])


def test_table_refuses_a_step_with_no_time_and_no_reason(tmp_path):
    corner_runs(tmp_path, "ss_cold", [5e-9] * 9, [10e-9] * 9)
    log = tmp_path / "ss_cold" / "spec" / settle_steps.BENCH / "ss_cold_fast_1" / settle_steps.POST_LOG
    log.write_text(log.read_text().replace("settle2_ns", "other_ns"))
    with pytest.raises(MeasurementError, match="step 2"):
        settle_steps.corner_results(tmp_path, "ss_cold")
