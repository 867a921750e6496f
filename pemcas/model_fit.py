# =============================================================================
# model_fit.py  Parameters of the Verilog-A model from block runs
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from pemcas.waveform import MeasurementError, finite_array, finite_number, same_length

# band where the output and input capacitances are read, about the crossover
# of the gain-of-two stage's differential loop in both modes
CAP_BAND_HZ = (3e6, 100e6)

# the second pole is fitted where the transconductance has lost under 45 deg
POLE_PHASE_LIMIT_DEG = 45.0

# the CM loop is fitted where its transconductance has lost under 75 deg,
# above which the output capacitance taken off it leaves mostly error
CM_PHASE_LIMIT_DEG = 75.0

# the clip is fitted on the part of the gain curve between these gains
CLIP_GAIN_DB = (30.0, 3.0)

# the model's clip brings the gain to this at each limit
CLIP_LIMIT_DB = 55.0


@dataclass(frozen=True)
class ModeFit:
    gm: float
    isr: float
    rout: float
    cout: float
    tau2: float
    cin: float
    gcm: float
    taucm: float
    vocm: float
    vicm: float
    vhi: float
    vlo: float
    vclip: float
    idd: float


# =============================================================================
# Checks
# =============================================================================

def frequency_data(freq, values, name):
    freq = finite_array(freq, "frequency")
    values = finite_array(values, name, complex_ok=True)
    same_length(freq, values, "frequency", name)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequency must be positive and strictly increasing")
    return freq, values


def band(freq, low, high, name):
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(
            f"{name}: fewer than 3 points between {low:g} and {high:g} Hz "
            f"in data from {freq[0]:g} to {freq[-1]:g} Hz")
    return inside


def positive(value, name):
    value = finite_number(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} is {value:g}, must be positive")
    return value


# =============================================================================
# Small-signal figures
# =============================================================================

def output_impedance(freq, vod_voltage_run, vid_voltage_run, vod_current_run, vid_current_run, current):
    """Open-loop gain and output impedance of one side, from two AC runs.

    The first run drives the inputs and the second drives a differential
    current of +-current/2 into the outputs. Each run obeys
    vod = A*vid + Z*current, so the loop that holds the DC point drops out.
    """
    freq, vod_v = frequency_data(freq, vod_voltage_run, "vod of the voltage run")
    _, vid_v = frequency_data(freq, vid_voltage_run, "vid of the voltage run")
    _, vod_i = frequency_data(freq, vod_current_run, "vod of the current run")
    _, vid_i = frequency_data(freq, vid_current_run, "vid of the current run")
    current = positive(current, "current")
    if np.any(np.abs(vid_v) == 0):
        raise MeasurementError("the voltage run has zero input somewhere")
    gain = vod_v / vid_v
    impedance = (vod_i - gain * vid_i) / current
    return gain, impedance


def fit_output(freq, impedance):
    """rout from the lowest frequency and cout from the band, of one side."""
    freq, impedance = frequency_data(freq, impedance, "output impedance")
    admittance = 1.0 / impedance
    rout = positive(1.0 / admittance[0].real, "rout")
    inside = band(freq, *CAP_BAND_HZ, "output capacitance")
    omega = 2 * np.pi * freq[inside]
    cout = positive(np.mean(admittance[inside].imag / omega), "cout")
    return rout, cout


def fit_transconductance(freq, gain, impedance):
    """gm at the lowest frequency and the time constant of its pole.

    gm(f) = A(f)/Z(f) is fitted with gm/(1 + j*2*pi*f*tau2) where its phase
    lag is under the limit.
    """
    freq, gain = frequency_data(freq, gain, "gain")
    _, impedance = frequency_data(freq, impedance, "output impedance")
    transconductance = gain / impedance
    gm = positive(transconductance[0].real, "gm")
    lag = -np.degrees(np.unwrap(np.angle(transconductance)))
    usable = lag < POLE_PHASE_LIMIT_DEG
    usable &= np.cumprod(usable).astype(bool)
    if np.count_nonzero(usable) < 3 or lag[usable][-1] < 1.0:
        raise MeasurementError("the transconductance shows no pole below its phase limit")
    omega = 2 * np.pi * freq[usable]
    data = transconductance[usable] / gm

    def residual(parameters):
        model = 1.0 / (1.0 + 1j * omega * parameters[0])
        error = data - model
        return np.concatenate((error.real, error.imag))

    start = math.tan(math.radians(lag[usable][-1])) / omega[-1]
    result = least_squares(residual, [start], bounds=([0.0], [np.inf]))
    if not result.success:
        raise MeasurementError(f"second pole fit failed: {result.message}")
    return gm, positive(result.x[0], "tau2")


def fit_input(freq, admittance):
    """Input capacitance of one side over the band."""
    freq, admittance = frequency_data(freq, admittance, "input admittance")
    inside = band(freq, *CAP_BAND_HZ, "input capacitance")
    omega = 2 * np.pi * freq[inside]
    return positive(np.mean(admittance[inside].imag / omega), "cin")


def fit_common(freq, impedance, rout, cout):
    """CM loop transconductance and pole of one side.

    The loop's part of the CM output admittance, Y - 1/rout - j*w*cout, is
    fitted with gcm/(1 + j*w*taucm) where its phase lag is under the limit.
    """
    freq, impedance = frequency_data(freq, impedance, "CM output impedance")
    rout = positive(rout, "rout")
    cout = positive(cout, "cout")
    omega = 2 * np.pi * freq
    loop = 1.0 / impedance - 1.0 / rout - 1j * omega * cout
    gcm = positive(loop[0].real, "gcm")
    lag = -np.degrees(np.unwrap(np.angle(loop)))
    usable = lag < CM_PHASE_LIMIT_DEG
    usable &= np.cumprod(usable).astype(bool)
    if np.count_nonzero(usable) < 3:
        raise MeasurementError("the CM loop data hold fewer than 3 usable points")
    data = loop[usable] / gcm
    omega = omega[usable]

    def residual(parameters):
        model = 1.0 / (1.0 + 1j * omega * parameters[0])
        error = data - model
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, [1.0 / omega[-1]], bounds=([0.0], [np.inf]))
    if not result.success:
        raise MeasurementError(f"CM loop fit failed: {result.message}")
    return gcm, positive(result.x[0], "taucm")


# =============================================================================
# Large-signal figures
# =============================================================================

def fit_slew(vid, side, gm):
    """Largest current of one side, for side = isr*tanh(gm*vid/(2*isr)).

    gm stays at its small-signal value, so only the limit is fitted.
    """
    vid = finite_array(vid, "vid")
    side = finite_array(side, "side current")
    same_length(vid, side, "vid", "side current")
    gm = positive(gm, "gm")
    if vid.min() >= 0 or vid.max() <= 0:
        raise MeasurementError("the input sweep must cross zero")
    start = 0.5 * (side.max() - side.min())
    start = positive(start, "side current range")

    def residual(parameters):
        isr = parameters[0]
        return (isr * np.tanh(gm * vid / (2 * isr)) - side) / start

    result = least_squares(residual, [start], bounds=([1e-3 * start], [1e3 * start]))
    if not result.success:
        raise MeasurementError(f"slew fit failed: {result.message}")
    isr = positive(result.x[0], "isr")
    return isr


def held_gain(vod, side_rest, side_step, step):
    """Incremental gain against vod from two held-output sweeps.

    side_step is the side current with the input raised by step.
    """
    vod = finite_array(vod, "vod")
    side_rest = finite_array(side_rest, "side current at rest")
    side_step = finite_array(side_step, "side current with the step")
    same_length(vod, side_rest, "vod", "side current at rest")
    same_length(vod, side_step, "vod", "side current with the step")
    step = positive(step, "step")
    if np.any(np.diff(vod) <= 0):
        raise MeasurementError("vod must be strictly increasing")
    transconductance = (side_step - side_rest) / step
    conductance = -np.gradient(side_rest, vod)
    if np.any(conductance <= 0):
        index = int(np.flatnonzero(conductance <= 0)[0])
        raise MeasurementError(f"output conductance is not positive at vod = {vod[index]:g} V")
    return transconductance / conductance


def model_held_gain(vod, gm, rout, vocm, vhi, vlo, vclip):
    """The model's gain in the same held-output sweep."""
    g0 = 1.0 / rout
    gclip = max(2 * gm / 10 ** (CLIP_LIMIT_DB / 20) - 2 * g0, 0.0)

    def conductance(voltage):
        return g0 + gclip * (np.exp((voltage - vhi) / vclip) + np.exp((vlo - voltage) / vclip))

    high = vocm + vod / 2
    low = vocm - vod / 2
    return 2 * gm / (conductance(high) + conductance(low))


def fit_clip(vod, gain, gm, rout, vocm):
    """Symmetric limits about vocm and their softness, from the held gain.

    The sweep moves both outputs apart about the held common mode, so it sees
    the two limits together. The model's limits are set symmetric about vocm,
    which gives the same differential gain curve.
    """
    vod = finite_array(vod, "vod")
    gain = finite_array(gain, "gain")
    same_length(vod, gain, "vod", "gain")
    gm = positive(gm, "gm")
    rout = positive(rout, "rout")
    vocm = finite_number(vocm, "vocm")
    if np.any(gain <= 0):
        raise MeasurementError("the held gain is not positive over the sweep")
    gain_db = 20 * np.log10(gain)
    top = 20 * math.log10(gm * rout)
    usable = (gain_db > CLIP_GAIN_DB[0]) & (gain_db < top - CLIP_GAIN_DB[1])
    if np.count_nonzero(usable & (vod > 0)) < 3 or np.count_nonzero(usable & (vod < 0)) < 3:
        raise MeasurementError("the held gain falls off too little on one side to fit the clip")
    below = np.flatnonzero(gain_db < CLIP_LIMIT_DB)
    if below.size == 0:
        raise MeasurementError(f"the held gain never falls under {CLIP_LIMIT_DB:g} dB")
    start_limit = 0.5 * np.max(np.abs(vod[gain_db >= CLIP_LIMIT_DB]))

    def residual(parameters):
        limit, width = parameters
        model = model_held_gain(vod[usable], gm, rout, vocm, vocm + limit, vocm - limit, width)
        return 20 * np.log10(model) - gain_db[usable]

    result = least_squares(residual, [start_limit, 0.02],
                           bounds=([1e-3, 1e-3], [1.0, 0.5]))
    if not result.success:
        raise MeasurementError(f"clip fit failed: {result.message}")
    limit, width = result.x
    return vocm + limit, vocm - limit, width


# =============================================================================
# Comparison
# =============================================================================

def settle_error_pct(model_ns, transistor_ns):
    """Magnitude of the model's settling time against the transistors', in %."""
    model_ns = positive(model_ns, "model settling time")
    transistor_ns = positive(transistor_ns, "transistor settling time")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
