# =============================================================================
# test_linearity.py  Spectrum, line and phase figures of the record
# =============================================================================

import numpy as np
import pytest

from pemcas import linearity
from pemcas.waveform import MeasurementError

SAMPLES = 256
CYCLES = 13


def sine(third=0.0, second=0.0):
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    return np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase)


def test_third_harmonic_gives_known_thd():
    thd_db, sfdr_db = linearity.spectrum_figures(sine(third=1e-3), CYCLES)
    assert thd_db == pytest.approx(-60.0, abs=0.01)
    assert sfdr_db == pytest.approx(60.0, abs=0.01)


def test_two_harmonics_add_in_power():
    thd_db, sfdr_db = linearity.spectrum_figures(sine(third=1e-3, second=1e-3), CYCLES)
    assert thd_db == pytest.approx(-60.0 + 10 * np.log10(2), abs=0.01)
    assert sfdr_db == pytest.approx(60.0, abs=0.01)


def test_aliased_harmonic_is_found():
    # the 20th harmonic of bin 13 lands on bin 260 - 256 = 4
    assert linearity.harmonic_bin(20, CYCLES, SAMPLES) == 4
    assert linearity.harmonic_bin(3, CYCLES, SAMPLES) == 39
    assert linearity.harmonic_bin(10, CYCLES, SAMPLES) == 126


def test_incoherent_record_fails():
    with pytest.raises(MeasurementError, match="not coherent"):
        linearity.spectrum_figures(sine(), 16)


def test_line_of_known_gain_and_bow():
    inputs = np.linspace(-0.3, 0.3, 49)
    outputs = 2.0 * inputs + 0.01 * (inputs / 0.3) ** 2
    gain, deviation = linearity.line_figures(inputs, outputs)
    assert gain == pytest.approx(2.0, rel=1e-6)
    # the best line of a parabola sits at its mean, so the ends deviate most
    bow = (inputs / 0.3) ** 2
    assert deviation == pytest.approx(0.01 * (1 - bow.mean()), rel=1e-6)


def test_line_needs_matching_points():
    with pytest.raises(MeasurementError):
        linearity.line_figures([0.0, 1.0], [0.0, 2.0])
    with pytest.raises(MeasurementError):
        linearity.line_figures([0.0, 1.0, 2.0], [0.0, 2.0])


def test_phase_finals_average_the_window():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where(time < 0.5e-6, 1.0, -2.0)
    finals = linearity.phase_finals(time, value, [0.4e-6, 0.9e-6])
    assert finals == pytest.approx([1.0, -2.0])


def test_phase_outside_data_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="outside"):
        linearity.phase_finals(time, np.zeros(time.size), [1.5e-6])


def test_deck_clock_and_sources_increase():
    text, ends = linearity.record_deck("h.spice", "card.sp", "stage.sp", linearity.levels()[:4], 1.2, 1)
    assert len(ends) == 4
    for name in ("vrst", "vrstb", "vsp", "vsn"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        values = [float(field) for field in line[line.index("pwl(") + 4:-1].split()]
        times = values[0::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_record_figures_read_each_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("".join(f"{name} = {index}.5\n" for index, (name, _) in enumerate(linearity.TABLE_FIGURES)))
    figures = linearity.record_figures(log)
    assert figures["thd_db"] == 0.5
    assert figures["sweep_deviation_mv"] == len(linearity.TABLE_FIGURES) - 0.5


@pytest.mark.parametrize("text", ["thd_db = -100\n", "thd_db = -100\nthd_db = -90\n"])
def test_record_figures_refuse_missing_or_repeated(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        linearity.record_figures(log)


def test_record_figures_refuse_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        linearity.record_figures(tmp_path / "command.log")
