# =============================================================================
# test_loop.py  Tests of double-injection loop gain and phase margin
# =============================================================================

import math

import numpy as np
import pytest

from pemcas.loop import loop_gain, phase_margin
from pemcas.waveform import MeasurementError, read_table

# Loop of tests/cases/loop_runs.sp
GM0  = 1e-3
RP   = 10e3
CP   = 10e-15
GM1  = 1e-3
RO   = 20e3
CO   = 3e-12
CL   = 200e-15
R1   = 10e3
R2   = 10e3
CIN  = 50e-15

FREQUENCY = np.logspace(3, 10, 701)


def parallel(first, second):
    return first * second / (first + second)


def true_loop(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    internal = GM0 * parallel(RP, 1 / (s * CP)) * GM1
    output = parallel(RO, 1 / (s * CO))
    input_node = parallel(R2, 1 / (s * CIN))
    load = parallel(1 / (s * CL), R1 + input_node)
    return internal * parallel(output, load) * input_node / (R1 + input_node)




# =============================================================================
# Nodal solution of both injection runs
# =============================================================================

NODES = {name: k for k, name in enumerate(["p", "a", "n", "m", "b", "x"])}
SIZE  = len(NODES) + 3


def admittance(matrix, first, second, value):
    for node, other in ((first, second), (second, first)):
        if node is None:
            continue
        matrix[NODES[node], NODES[node]] += value
        if other is not None:
            matrix[NODES[node], NODES[other]] -= value


def transconductance(matrix, source, sink, control, value):
    # value * V(control) flows from source through the element into sink
    if source is not None:
        matrix[NODES[source], NODES[control]] += value
    if sink is not None:
        matrix[NODES[sink], NODES[control]] -= value


def voltage_source(matrix, row, plus, minus):
    for node, sign in ((plus, 1), (minus, -1)):
        matrix[row, NODES[node]] += sign
        matrix[NODES[node], row] += sign


def nodal_matrix(frequency):
    s = 2j * np.pi * frequency
    matrix = np.zeros((SIZE, SIZE), dtype=complex)

    # Driver and load
    transconductance(matrix, "p", None, "x", GM0)
    admittance(matrix, "p", None, 1 / RP + s * CP)
    transconductance(matrix, None, "a", "p", GM1)
    admittance(matrix, "a", None, 1 / RO + s * CO)
    admittance(matrix, "b", None, s * CL)
    admittance(matrix, "b", "x", 1 / R1)
    admittance(matrix, "x", None, 1 / R2 + s * CIN)

    # Break sources vma, vmb, vinj
    voltage_source(matrix, 6, "n", "a")
    voltage_source(matrix, 7, "n", "m")
    voltage_source(matrix, 8, "b", "m")
    return matrix


def injection_runs(frequency):
    """Node voltages and branch currents of both runs by modified nodal analysis.

    The break is a -vma- n -vmb- m -vinj- b, with the current injected into n.
    """
    runs = {"v_a": [], "v_b": [], "i_a": [], "i_b": []}
    for f in frequency:
        matrix = nodal_matrix(f)

        # Voltage run
        drive = np.zeros(SIZE, dtype=complex)
        drive[8] = 1.0
        solution = np.linalg.solve(matrix, drive)
        runs["v_a"].append(solution[NODES["a"]])
        runs["v_b"].append(solution[NODES["b"]])

        # Current run
        drive = np.zeros(SIZE, dtype=complex)
        drive[NODES["n"]] = 1.0
        solution = np.linalg.solve(matrix, drive)
        runs["i_a"].append(solution[6])
        runs["i_b"].append(solution[7])
    return {name: np.array(values) for name, values in runs.items()}


@pytest.fixture(scope="module")
def runs():
    return injection_runs(FREQUENCY)


# =============================================================================
# Known loop
# =============================================================================

def test_loop_gain_matches_true_loop(runs):
    loop = loop_gain(runs["v_a"], runs["v_b"], runs["i_a"], runs["i_b"])
    assert np.max(np.abs(loop / true_loop(FREQUENCY) - 1)) < 1e-3


def test_phase_margin_matches_analytic(runs, margin_of):
    loop = loop_gain(runs["v_a"], runs["v_b"], runs["i_a"], runs["i_b"])
    ugf, pm = phase_margin(FREQUENCY, loop)
    expected_ugf, expected_pm = margin_of(true_loop)
    assert 55 < expected_pm < 70
    assert ugf == pytest.approx(expected_ugf, rel=2e-3)
    assert pm == pytest.approx(expected_pm, abs=0.5)


def test_single_injection_is_wrong(runs, margin_of):
    voltage_only = -runs["v_a"] / runs["v_b"]
    current_only = runs["i_a"] / runs["i_b"]
    truth = true_loop(FREQUENCY)

    # Finite impedance on both sides of the break doubles Tv at DC
    assert abs(voltage_only[0] / truth[0]) > 1.9
    assert abs(current_only[0] / truth[0]) > 1.9
    _, voltage_pm = phase_margin(FREQUENCY, voltage_only)
    _, expected_pm = margin_of(true_loop)
    assert abs(voltage_pm - expected_pm) > 1.5


def test_swapped_signs_are_wrong(runs):
    truth = true_loop(FREQUENCY)
    flipped_current = loop_gain(runs["v_a"], runs["v_b"], -runs["i_a"], runs["i_b"])
    swapped_nodes = loop_gain(runs["v_b"], runs["v_a"], runs["i_a"], runs["i_b"])
    assert np.max(np.abs(flipped_current / truth - 1)) > 0.1
    assert np.max(np.abs(swapped_nodes / truth - 1)) > 0.1


def test_ngspice_runs(cases, margin_of):
    voltage = read_table(cases / "loop_voltage_run.txt", ["v(a)", "v(b)"])
    current = read_table(cases / "loop_current_run.txt", ["i(vma)", "i(vmb)"])
    frequency = voltage["frequency"]
    assert np.array_equal(frequency, current["frequency"])
    loop = loop_gain(voltage["v(a)"], voltage["v(b)"], current["i(vma)"], current["i(vmb)"])
    assert np.max(np.abs(loop / true_loop(frequency) - 1)) < 1e-3
    _, expected_pm = margin_of(true_loop)
    assert phase_margin(frequency, loop).pm_deg == pytest.approx(expected_pm, abs=0.5)


def test_coarse_grid_single_pole():
    frequency = np.logspace(2.3, 8.3, 7)
    loop = 1e3 / (1 + 1j * frequency / 1e3)
    ugf, pm = phase_margin(frequency, loop)
    assert ugf == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=1e-3)
    assert pm == pytest.approx(90.0, abs=0.5)


# =============================================================================
# Failing loops
# =============================================================================

def test_never_crosses_unity():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        phase_margin(frequency, true_loop(frequency))


def test_below_unity_at_lowest_frequency():
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(FREQUENCY, 1e-3 * true_loop(FREQUENCY))


def test_positive_feedback():
    with pytest.raises(MeasurementError, match="positive-feedback"):
        phase_margin(FREQUENCY, -true_loop(FREQUENCY))


def test_garbled_input(runs):
    loop = true_loop(FREQUENCY)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        phase_margin(FREQUENCY, broken)
    with pytest.raises(MeasurementError, match="points"):
        phase_margin(FREQUENCY[:-1], loop)
    with pytest.raises(MeasurementError, match="strictly increasing"):
        phase_margin(FREQUENCY[::-1], loop[::-1])
    with pytest.raises(MeasurementError, match="points"):
        loop_gain(runs["v_a"], runs["v_b"][:-1], runs["i_a"], runs["i_b"])
    with pytest.raises(MeasurementError, match="0 at some frequency"):
        loop_gain(runs["v_a"], np.zeros(FREQUENCY.size), runs["i_a"], runs["i_b"])


def test_missing_run_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "loop_current_run.txt", ["i(vma)", "i(vmb)"])
