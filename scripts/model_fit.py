import math

import numpy as np
from scipy.optimize import brentq, least_squares

from vmix_measure import MeasureError

PHASES = 512


# TRANSFERS

def rapp(x, vsat, knee):
    """Memoryless saturation of the model: linear at small x, limited to vsat, sharper for a larger knee."""
    x = np.asarray(x, dtype=float)
    return x / (1.0 + np.abs(x / vsat) ** (2.0 * knee)) ** (1.0 / (2.0 * knee))


def fundamental(transfer, amplitudes):
    """Peak of the fundamental at the output of a memoryless transfer driven by cosines of the given peaks."""
    theta = 2.0 * math.pi * (np.arange(PHASES) + 0.5) / PHASES
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    outputs = transfer(np.outer(amplitudes, np.cos(theta)))
    return 2.0 * np.mean(outputs * np.cos(theta), axis=1)


def stage_output(params, amplitudes):
    gain, vsat, knee = params["gain"], params["vsat"], params["knee"]
    return fundamental(lambda x: rapp(gain * x, vsat, knee), amplitudes)


# COMPRESSION FIT

def checked_curve(inputs, outputs, least=4):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise MeasureError("input and output amplitudes differ in number")
    if len(inputs) < least:
        raise MeasureError(f"a compression fit needs {least} or more points, got {len(inputs)}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("an amplitude is not finite")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise MeasureError("amplitudes must be positive")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("two points share an input amplitude")
    return inputs, outputs


def fit_compression(inputs, outputs, reach_db=3.0):
    """Gain, saturation and knee of a Rapp stage whose fundamental fits the measured peaks, in dB.

    Points compressed by more than reach_db are left out. Deep in saturation the Rapp knee cannot
    follow every curve, and fitting there pulls the 1 dB point (0.23 dB for tanh).
    """
    inputs, outputs = checked_curve(inputs, outputs)
    gains = 20.0 * np.log10(outputs / inputs)
    keep = gains >= gains[0] - reach_db
    inputs, outputs = checked_curve(inputs[keep], outputs[keep])
    small_gain = outputs[0] / inputs[0]
    reach = outputs[-1]

    def residual(vector):
        params = {"gain": small_gain * math.exp(vector[0]), "vsat": reach * math.exp(vector[1]), "knee": math.exp(vector[2])}
        return 20.0 * np.log10(stage_output(params, inputs) / outputs)

    start = [0.0, 0.0, 0.0]
    result = least_squares(residual, start, bounds=([-1.0, -3.0, math.log(0.3)], [1.0, 5.0, math.log(10.0)]))
    if not result.success:
        raise MeasureError(f"the compression fit did not converge: {result.message}")
    vector = result.x
    params = {"gain": small_gain * math.exp(vector[0]), "vsat": reach * math.exp(vector[1]), "knee": math.exp(vector[2])}
    params["rms_error_db"] = float(np.sqrt(np.mean(residual(vector) ** 2)))
    return params


def compression_point(gain_curve, low, high, drop_db=1.0):
    """Input amplitude where the fundamental gain of a curve falls drop_db below its value at low."""
    reference = gain_curve(low)
    target = reference - drop_db
    if gain_curve(high) > target:
        raise MeasureError(f"no {drop_db:g} dB compression below an input of {high:g}")
    return brentq(lambda amplitude: gain_curve(amplitude) - target, low, high, xtol=1e-12 * high)


def stage_icp1(params):
    """Input peak of a fitted stage at its 1 dB compression point."""
    def gain_db(amplitude):
        return 20.0 * math.log10(stage_output(params, [amplitude])[0] / amplitude)
    low = 1e-4 * params["vsat"] / params["gain"]
    return compression_point(gain_db, low, 1e3 * params["vsat"] / params["gain"])


def sweep_icp1(levels_dbm, gains_db, drop_db=1.0):
    """RF level where a swept gain first falls drop_db below its value at the lowest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or len(levels) < 2:
        raise MeasureError("a swept compression point needs two or more levels with a gain each")
    if not np.all(np.isfinite(gains)) or not np.all(np.isfinite(levels)):
        raise MeasureError("a swept gain is not finite")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("two sweep points share a level")
    target = gains[0] - drop_db
    for index in range(1, len(levels)):
        if gains[index] < target:
            above, below = gains[index - 1], gains[index]
            share = (above - target) / (above - below)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise MeasureError(f"the gain stays within {drop_db:g} dB up to {levels[-1]:g} dBm")


# IF ROLL-OFF

def pole_response_db(frequencies, pole):
    frequencies = np.asarray(frequencies, dtype=float)
    return -10.0 * np.log10(1 + (frequencies / pole) ** 2)


FLAT_POLE_HZ = 1e12


def fit_pole(frequencies, responses_db, reference_hz, flat_if_rising=False):
    """One real pole whose roll-off fits a block's response above reference_hz, normalised there.

    Returns the pole and the rms misfit in dB. A response that does not fall above the reference
    has no pole to fit; with flat_if_rising it is taken as flat (a pole at FLAT_POLE_HZ), and the
    misfit is then the rise itself.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    responses = np.asarray(responses_db, dtype=float)
    if frequencies.shape != responses.shape or frequencies.ndim != 1:
        raise MeasureError("the IF response has a different number of frequencies and gains")
    if not (np.all(np.isfinite(responses)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("the IF response holds a point that is not finite")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("two points of the IF response share a frequency")
    above = frequencies > reference_hz * (1 + 1e-9)
    at_reference = np.isclose(frequencies, reference_hz, rtol=1e-9, atol=0.0)
    if np.count_nonzero(above) < 2 or not np.any(at_reference):
        raise MeasureError(f"the IF response needs {reference_hz:g} Hz and two or more frequencies above it")
    target = responses[above] - responses[at_reference][0]
    if np.all(target >= 0):
        if flat_if_rising:
            return FLAT_POLE_HZ, float(np.sqrt(np.mean(target ** 2)))
        raise MeasureError("the IF response does not fall above the reference, so it has no pole to fit")

    def residual(vector):
        pole = 1e9 * math.exp(vector[0])
        return pole_response_db(frequencies[above], pole) - pole_response_db([reference_hz], pole)[0] - target

    result = least_squares(residual, [math.log(5.0)], bounds=([math.log(0.1)], [math.log(FLAT_POLE_HZ / 1e9)]))
    if not result.success:
        raise MeasureError(f"the pole fit did not converge: {result.message}")
    return float(1e9 * math.exp(result.x[0])), float(np.sqrt(np.mean(residual(result.x) ** 2)))


# MODEL PARAMETERS

def pole_loss(frequency, pole):
    return 1.0 / math.sqrt(1.0 + (frequency / pole) ** 2)


def model_parameters(mixer, amplifier, pole_drain, pole_out, r_out, isolation_db, if_hz=1e9):
    """Instance parameters of vmix from the two fitted stages, with the poles' loss at the IF put back."""
    drain_loss, out_loss = pole_loss(if_hz, pole_drain), pole_loss(if_hz, pole_out)
    return {
        "gain_mix": mixer["gain"] / drain_loss,
        "vsat_mix": mixer["vsat"],
        "knee_mix": mixer["knee"],
        "gain_if": amplifier["gain"] / out_loss,
        "vsat_if": amplifier["vsat"] / out_loss,
        "knee_if": amplifier["knee"],
        "pole_drain": pole_drain,
        "pole_out": pole_out,
        "r_out": r_out,
        "lo_rf_isolation": isolation_db,
    }


def predicted_gain_db(mixer, amplifier, r_out, rf_dbm, load_ohms=100.0, source_ohms=50.0):
    """Chain gain that the two fitted stages give at the IF, from available RF power to the load."""
    port_peak = math.sqrt(2.0 * source_ohms * 1e-3 * 10 ** (rf_dbm / 10.0))
    drain_peak = stage_output(mixer, [port_peak])[0]
    open_peak = stage_output(amplifier, [drain_peak])[0]
    load_peak = open_peak * load_ohms / (load_ohms + r_out)
    return 10.0 * math.log10(load_peak ** 2 / (2.0 * load_ohms) / 1e-3) - rf_dbm


def output_resistance(gain_100_db, gain_200_db):
    """Thevenin resistance of an output from its voltage gains into 100 and 200 ohm."""
    ratio = 10 ** ((gain_200_db - gain_100_db) / 20.0)
    if not 1.0 < ratio < 2.0:
        raise MeasureError(f"gains into 100 and 200 ohm differ by a ratio of {ratio:.4g}, not between 1 and 2")
    return 200.0 * (ratio - 1.0) / (2.0 - ratio)
