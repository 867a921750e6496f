# =============================================================================
# test_mode_change.py  Tests of the recovery after a MODE change
# =============================================================================

import math
import re
import shutil

import numpy as np
import pytest

from pemcas import mode_change, mode_change_table
from pemcas.mode_change import amplify_phases, node_settle, recovery
from pemcas.runlog import logged_value
from pemcas.waveform import MeasurementError

FIRST_EDGE = 105e-9
CYCLE      = 507e-9
AMPLIFY    = 400e-9
BEFORE     = 8
STEP_V     = 0.25
TAU        = 5e-9
NODES      = ["v(outp)", "v(outn)", *mode_change.BIAS_NODES.values()]


def timing(after):
    count = BEFORE + 1 + after
    edge = BEFORE * CYCLE + FIRST_EDGE + AMPLIFY / 2
    return amplify_phases(FIRST_EDGE, CYCLE, AMPLIFY, count), edge


def sample_times(phases, seed=3):
    rng = np.random.default_rng(seed)
    stop = phases[-1].end
    grid = np.arange(0.0, stop, 0.5e-9)
    corners = [time for phase in phases for time in (phase.edge, phase.end)]
    return np.unique(np.concatenate((grid, rng.uniform(0.0, stop, grid.size // 4), corners, [stop])))


def step_train(time, phases, errors, tau=TAU, offsets=None):
    """Differential output of the clocked stage, each phase settling to its signed final value.

    The output holds for 2 ns after each phase and then falls to zero in the
    reset, as the output short does.
    """
    offsets = offsets or [0.0] * len(phases)
    output = np.zeros(time.size)
    for phase, error, offset in zip(phases, errors, offsets):
        final = phase.sign * STEP_V * (1 + error) + offset
        inside = (time >= phase.edge) & (time <= phase.end + 2e-9)
        elapsed = np.clip(time[inside] - phase.edge, 0.0, phase.end - phase.edge)
        output[inside] = final * (1 - np.exp(-elapsed / tau))
        reset = (time > phase.end + 2e-9) & (time < phase.end + CYCLE - AMPLIFY)
        output[reset] = output[inside][-1] * np.exp(-(time[reset] - phase.end - 2e-9) / 1e-9)
    return output


def relative(errors, phases, index, steady_phases=mode_change.STEADY_PHASES):
    """Error of one phase against the mean of the last phases of its sign, as the recovery takes it."""
    sign = phases[index].sign
    last = [1 + error for error, phase in zip(errors, phases) if phase.sign == sign][-steady_phases:]
    return (1 + errors[index]) / np.mean(last) - 1


def geometric_errors(count, first, ratio, start):
    """No error before phase start, then first, first*ratio and so on."""
    return [0.0 if index < start else first * ratio ** (index - start) for index in range(count)]


# =============================================================================
# Phases
# =============================================================================

def test_phases_alternate_in_sign():
    phases, _ = timing(after=2)
    assert [phase.sign for phase in phases] == [1, -1] * 5 + [1]
    assert phases[3].edge == pytest.approx(FIRST_EDGE + 3 * CYCLE)
    assert phases[3].end - phases[3].edge == pytest.approx(AMPLIFY)


@pytest.mark.parametrize("count", [0, 2.5, float("nan")])
def test_phases_refuse_a_bad_count(count):
    with pytest.raises(MeasurementError):
        amplify_phases(FIRST_EDGE, CYCLE, AMPLIFY, count)


def test_phases_refuse_an_amplify_longer_than_the_cycle():
    with pytest.raises(MeasurementError, match="does not fit"):
        amplify_phases(FIRST_EDGE, CYCLE, CYCLE, 10)


# =============================================================================
# Output recovery
# =============================================================================

def test_recovery_of_a_decaying_error():
    phases, edge = timing(after=12)
    errors = geometric_errors(len(phases), 0.02, 0.5, start=BEFORE)
    time = sample_times(phases)
    result = recovery(time, step_train(time, phases, errors), phases, edge)

    # errors 2, 1, 0.5, 0.25, 0.125 and 0.0625 %: the sixth judged phase is the first within 0.1 %
    assert result.cycles_lost == 5
    assert result.recovery_s == pytest.approx(AMPLIFY / 2 + 5 * CYCLE, abs=1e-12)
    assert result.cut_error == pytest.approx(relative(errors, phases, BEFORE), rel=1e-6)
    assert result.first_error == pytest.approx(relative(errors, phases, BEFORE + 1), rel=1e-6)
    assert result.first_error == pytest.approx(0.01, rel=1e-2)
    assert result.steady == {1: pytest.approx(STEP_V, rel=1e-4), -1: pytest.approx(-STEP_V, rel=1e-4)}
    assert result.steady_settle_s == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_recovery_of_a_falling_output():
    phases, edge = timing(after=12)
    errors = geometric_errors(len(phases), -0.04, 0.25, start=BEFORE)
    time = sample_times(phases, seed=4)
    result = recovery(time, step_train(time, phases, errors), phases, edge)

    # errors -4, -1, -0.25 and -0.0625 %
    assert result.cycles_lost == 3
    assert result.recovery_s == pytest.approx(AMPLIFY / 2 + 3 * CYCLE, abs=1e-12)
    assert result.first_error == pytest.approx(relative(errors, phases, BEFORE + 1), rel=1e-6)
    assert result.first_error == pytest.approx(-0.01, rel=1e-2)


def test_recovery_compares_each_phase_with_its_own_sign():
    phases, edge = timing(after=12)
    errors = [0.0] * len(phases)
    time = sample_times(phases)
    offsets = [0.0 if index <= BEFORE + 3 else 0.01 for index in range(len(phases))]
    result = recovery(time, step_train(time, phases, errors, offsets=offsets), phases, edge)

    # A common shift of the output from the fourth judged phase on is a new
    # steady state, of different magnitude for the two signs.
    assert result.steady[1] == pytest.approx(STEP_V + 0.01, rel=1e-9)
    assert result.steady[-1] == pytest.approx(-STEP_V + 0.01, rel=1e-9)
    assert result.cycles_lost == 4


def test_undisturbed_stage_recovers_at_the_cut_phase():
    phases, edge = timing(after=8)
    time = sample_times(phases)
    result = recovery(time, step_train(time, phases, [0.0] * len(phases)), phases, edge)
    assert result.cycles_lost == 0
    assert result.recovery_s == pytest.approx(AMPLIFY / 2, abs=1e-12)
    assert result.first_error == pytest.approx(0.0, abs=1e-9)
    assert result.before == {1: pytest.approx(STEP_V, rel=1e-9), -1: pytest.approx(-STEP_V, rel=1e-9)}


def test_phase_right_at_its_end_but_not_settled_is_lost():
    phases, edge = timing(after=10)
    time = sample_times(phases)
    output = step_train(time, phases, [0.0] * len(phases))

    # Two periods of ripple fill the final window of the second judged phase,
    # so its mean is right but it leaves the band 2.5 ns before its end.
    late = phases[BEFORE + 2]
    window = (time > late.end - mode_change.FINAL_WINDOW) & (time <= late.end)
    phase_in_window = (time[window] - (late.end - mode_change.FINAL_WINDOW)) / 10e-9
    output[window] += 2e-3 * np.sin(2 * np.pi * phase_in_window)
    result = recovery(time, output, phases, edge)
    assert result.cycles_lost == 3
    assert result.recovery_s == pytest.approx(AMPLIFY / 2 + 3 * CYCLE, abs=1e-12)


def test_slow_settling_phase_is_lost():
    phases, edge = timing(after=10)
    time = sample_times(phases)
    output = step_train(time, phases, [0.0] * len(phases))
    slow = step_train(time, phases, [0.0] * len(phases), tau=80e-9)
    first_full = phases[BEFORE + 1]
    inside = (time >= first_full.edge) & (time <= first_full.end)
    output[inside] = slow[inside]
    result = recovery(time, output, phases, edge)
    assert result.cycles_lost == 2


# =============================================================================
# Runs that show no steady state
# =============================================================================

def test_too_short_a_run():
    phases, edge = timing(after=6)
    time = sample_times(phases)
    with pytest.raises(MeasurementError, match="too short"):
        recovery(time, step_train(time, phases, [0.0] * len(phases)), phases, edge)


def test_last_cycles_that_disagree():
    phases, edge = timing(after=10)
    errors = geometric_errors(len(phases), 0.05, 0.8, start=BEFORE)
    time = sample_times(phases)
    with pytest.raises(MeasurementError, match="disagree"):
        recovery(time, step_train(time, phases, errors), phases, edge)


def test_last_cycles_that_never_settle():
    phases, edge = timing(after=10)
    time = sample_times(phases)
    output = step_train(time, phases, [0.0] * len(phases), tau=100e-9)
    with pytest.raises(MeasurementError, match="too short"):
        recovery(time, output, phases, edge)


def test_edge_outside_every_phase():
    phases, _ = timing(after=10)
    time = sample_times(phases)
    output = step_train(time, phases, [0.0] * len(phases))
    with pytest.raises(MeasurementError, match="falls in no amplify phase"):
        recovery(time, output, phases, phases[BEFORE].end + 50e-9)


def test_data_shorter_than_the_phases():
    phases, edge = timing(after=10)
    time = sample_times(phases)
    keep = time < phases[-1].end - 100e-9
    output = step_train(time, phases, [0.0] * len(phases))
    with pytest.raises(MeasurementError, match="do not lie inside the data"):
        recovery(time[keep], output[keep], phases, edge)


# =============================================================================
# Bias nodes
# =============================================================================

def bias_node(time, edge, before, after, tau):
    """A level that moves from before to after exponentially, with the same ripple in every cycle."""
    moved = after + (before - after) * np.exp(-np.clip(time - edge, 0.0, None) / tau)
    return moved + 3e-3 * np.sin(2 * np.pi * (time - FIRST_EDGE) / CYCLE)


def test_bias_node_settles_at_a_known_phase():
    phases, edge = timing(after=18)
    time = sample_times(phases)
    result = node_settle(time, bias_node(time, edge, 0.52, 0.47, 1e-6), phases, edge)

    # 50 mV falls to 1 mV 3.91 us after the edge, between the ends of the
    # seventh and eighth full phases.
    assert result.settle_s == pytest.approx(AMPLIFY / 2 + 8 * CYCLE, abs=1e-12)
    assert result.steady[1] == pytest.approx(result.steady[-1], abs=1e-4)
    assert result.before[1] - result.steady[1] == pytest.approx(0.05, abs=1e-4)


def test_bias_node_that_stays_put():
    phases, edge = timing(after=8)
    time = sample_times(phases)
    result = node_settle(time, bias_node(time, edge, 0.38, 0.38, 1e-6), phases, edge)
    assert result.settle_s == pytest.approx(AMPLIFY / 2, abs=1e-12)


def test_bias_node_still_moving():
    phases, edge = timing(after=8)
    time = sample_times(phases)
    with pytest.raises(MeasurementError, match="disagree"):
        node_settle(time, bias_node(time, edge, 0.52, 0.47, 3e-6), phases, edge)


# =============================================================================
# Bench
# =============================================================================

def deck_timing(folder):
    """Amplify phases and MODE edge as the deck printed them."""
    value = {name: logged_value(folder, name)
             for name in ("mode_edge_s", "first_edge_s", "cycle_s", "amplify_s", "cycle_count")}
    phases = amplify_phases(value["first_edge_s"], value["cycle_s"], value["amplify_s"], value["cycle_count"])
    return phases, value["mode_edge_s"]


@pytest.fixture
def run(tmp_path, cases):
    """A run folder with the deck's log and a synthetic waveform of a known recovery."""
    shutil.copy(cases / "mode_change" / "run_start_fast_1.log", tmp_path / "run.log")
    phases, edge = deck_timing(tmp_path)
    cut = next(index for index, phase in enumerate(phases) if phase.end > edge)
    time = sample_times(phases)
    output = step_train(time, phases, geometric_errors(len(phases), 0.02, 0.5, start=cut))
    columns = [time, STEP_V + output / 2, STEP_V - output / 2]
    columns += [bias_node(time, edge, 0.52, 0.47, 1e-6)] * len(mode_change.BIAS_NODES)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    (tmp_path / mode_change.WAVEFORMS).write_text(" time " + " ".join(NODES) + "\n" + rows + "\n")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_prints_the_figures(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["recovery_us"] == pytest.approx((AMPLIFY / 2 + 5 * CYCLE) * 1e6, rel=1e-5)
    assert printed["cycles_lost"] == 5
    assert printed["first_error_pct"] == pytest.approx(1.0, rel=1e-4)
    assert printed["cut_error_pct"] == pytest.approx(2.0, rel=1e-4)
    for name in mode_change.BIAS_NODES:
        assert printed[f"{name}_settle_us"] == pytest.approx((AMPLIFY / 2 + 8 * CYCLE) * 1e6, rel=1e-5)


def test_bench_refuses_a_missing_waveform(run, monkeypatch, capsys):
    (run / mode_change.WAVEFORMS).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 1
    assert "file not found" in capsys.readouterr().err


def test_bench_refuses_a_garbled_waveform(run, monkeypatch, capsys):
    path = run / mode_change.WAVEFORMS
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 1
    assert "non-numeric value" in capsys.readouterr().err


def test_bench_refuses_a_waveform_without_a_bias_node(run, monkeypatch, capsys):
    path = run / mode_change.WAVEFORMS
    path.write_text(path.read_text().replace("v(xstage.xota.vdn)", "v(xstage.xota.vdx)", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 1
    assert "no column 'v(xstage.xota.vdn)'" in capsys.readouterr().err


def test_bench_refuses_a_log_without_timing(run, monkeypatch, capsys):
    path = run / "run.log"
    path.write_text(re.sub(r"(?m)^cycle_s .*\n", "", path.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 1
    assert "prints no cycle_s" in capsys.readouterr().err


def test_bench_refuses_a_run_too_short(run, monkeypatch, capsys):
    path = run / "run.log"
    path.write_text(re.sub(r"(?m)^cycle_count .*$", "cycle_count = 1.10000e+01", path.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert mode_change.main([]) == 1
    assert "too short" in capsys.readouterr().err


def test_bench_takes_no_arguments(capsys):
    assert mode_change.main(["settle"]) == 2


# =============================================================================
# Table of the runs
# =============================================================================

@pytest.fixture
def runs(tmp_path, cases):
    """Runs at two corners from the logs of one real pair of runs at tt."""
    for corner in ("tt", "ss_hot"):
        for start in (0, 1):
            folder = tmp_path / corner / "spec" / "mode_change" / f"{corner}_start_fast_{start}"
            folder.mkdir(parents=True)
            shutil.copy(cases / "mode_change" / f"run_start_fast_{start}.log", folder / "run.log")
            shutil.copy(cases / "mode_change" / f"post_start_fast_{start}.log", folder / "post.log")
    return tmp_path


def test_table_of_known_runs(runs, cases):
    text = mode_change_table.document(runs, ["tt", "ss_hot"], "abc1234")
    post = figures((cases / "mode_change" / "post_start_fast_1.log").read_text())
    assert f"--corner CORNER --samples 0 -j 2 --out {runs}/CORNER` at commit abc1234." in text
    phases, edge = deck_timing(runs / "tt" / "spec" / "mode_change" / "tt_start_fast_1")
    cut = next(index for index, phase in enumerate(phases) if phase.end > edge)
    assert f"1 ns edge 200 ns into amplify phase {cut + 1}, and {len(phases) - cut - 1} cycles follow" in text
    assert "disturbs nothing reads 0.200 us" in text and "only that phase reads 0.707 us" in text
    rows = [line for line in text.splitlines() if line.startswith("| ss_hot | fast to slow | ")]
    assert rows[0].split(" | ")[2:4] == [f"{post['recovery_us']:.3f}", f"{post['cycles_lost']:.0f}"]
    assert rows[1].split(" | ")[2] == f"{post['tail_settle_us']:.3f}"
    assert len([line for line in text.splitlines() if line.startswith("| tt | ")]) == 6


def test_state_after_the_change_against_the_other_run(runs, cases):
    text = mode_change_table.document(runs, ["tt"], "abc1234")
    slow = figures((cases / "mode_change" / "post_start_fast_0.log").read_text())
    fast = figures((cases / "mode_change" / "post_start_fast_1.log").read_text())
    line = next(line for line in text.splitlines() if line.startswith("| tt | fast | "))
    cells = line.strip("| ").split(" | ")
    assert float(cells[2]) == pytest.approx((slow["steady_up_v"] - fast["before_up_v"]) * 1e6, abs=0.6)
    assert float(cells[4]) == pytest.approx((slow["tail_after_v"] - fast["tail_before_v"]) * 1e3, abs=6e-4)


def test_table_refuses_a_missing_direction(runs):
    shutil.rmtree(runs / "ss_hot" / "spec" / "mode_change" / "ss_hot_start_fast_0")
    with pytest.raises(MeasurementError, match="not both"):
        mode_change_table.document(runs, ["tt", "ss_hot"], "abc1234")


def test_table_refuses_a_run_whose_post_failed(runs):
    path = runs / "tt" / "spec" / "mode_change" / "tt_start_fast_1" / "post.log"
    path.write_text("error: the last 3 cycles of sign -1 disagree\n")
    with pytest.raises(MeasurementError, match="prints recovery_us 0 times"):
        mode_change_table.document(runs, ["tt"], "abc1234")


def test_table_refuses_a_run_without_its_analysis_time(runs):
    path = runs / "tt" / "spec" / "mode_change" / "tt_start_fast_0" / "run.log"
    path.write_text(re.sub(r"(?m)^Total analysis time.*\n", "", path.read_text()))
    with pytest.raises(MeasurementError, match="analysis time 0 times"):
        mode_change_table.document(runs, ["tt"], "abc1234")


def test_table_refuses_a_missing_corner(runs):
    with pytest.raises(MeasurementError, match="no runs of mode_change at ss_cold"):
        mode_change_table.document(runs, ["ss_cold"], "abc1234")


def test_table_command_needs_a_corner():
    assert mode_change_table.main(["build/mode_change", "doc/mode_change.md"]) == 2
