# =============================================================================
# noise.py  Noise density at one frequency
# =============================================================================

import numpy as np

from pemcas.waveform import MeasurementError, finite_array, finite_number, increasing, same_length


def density_at(frequency, density, at_hz):
    """Noise density at at_hz by log-log interpolation, in the units given."""
    frequency = finite_array(frequency, "frequency")
    density = finite_array(density, "density")
    same_length(frequency, density, "frequency", "density")
    at_hz = finite_number(at_hz, "at_hz")
    if frequency.size < 2:
        raise MeasurementError("noise density needs at least 2 frequencies")
    increasing(frequency, "frequency")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise MeasurementError("frequency and density must be positive for log-log interpolation")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(f"{at_hz:g} Hz is outside the data {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))
