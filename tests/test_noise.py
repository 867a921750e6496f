# =============================================================================
# test_noise.py  Tests of noise density interpolation
# =============================================================================

import numpy as np
import pytest

from pemcas.noise import density_at
from pemcas.waveform import MeasurementError

FREQUENCY = np.logspace(3, 9, 13)


def flicker(frequency):
    return 8e-9 * np.sqrt(1 + 1e6 / frequency)


def test_power_law_exact():
    density = 30e-9 * (FREQUENCY / 1e3) ** -0.5
    expected = 30e-9 * (2e6 / 1e3) ** -0.5
    assert density_at(FREQUENCY, density, 2e6) == pytest.approx(expected, rel=1e-12)


def test_on_grid_and_between():
    density = flicker(FREQUENCY)
    assert density_at(FREQUENCY, density, 1e6) == pytest.approx(8e-9 * np.sqrt(2), rel=1e-12)
    assert density_at(FREQUENCY, density, 2e6) == pytest.approx(flicker(2e6), rel=0.02)


def test_outside_data():
    density = flicker(FREQUENCY)
    with pytest.raises(MeasurementError, match="outside the data"):
        density_at(FREQUENCY, density, 2e9)
    with pytest.raises(MeasurementError, match="outside the data"):
        density_at(FREQUENCY, density, 500.0)


def test_garbled():
    density = flicker(FREQUENCY)
    broken = density.copy()
    broken[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        density_at(FREQUENCY, broken, 1e6)
    with pytest.raises(MeasurementError, match="positive"):
        density_at(FREQUENCY, -density, 1e6)
    with pytest.raises(MeasurementError, match="strictly increasing"):
        density_at(FREQUENCY[::-1], density, 1e6)
    with pytest.raises(MeasurementError, match="points"):
        density_at(FREQUENCY, density[:-1], 1e6)
