"""Two-tone intermodulation: tone amplitudes over a whole window and the input IP3."""

import math

import numpy as np

from .readers import read_wrdata
from .rf import MeasurementError

LOAD_RESISTANCE = 50.0


def dbm(amplitude, resistance=LOAD_RESISTANCE):
    """Power in dBm of a sine of this peak amplitude across a resistance."""
    if amplitude <= 0 or not math.isfinite(amplitude):
        raise MeasurementError(f"amplitude {amplitude!r} has no power in dBm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def available_dbm(emf_amplitude, resistance=LOAD_RESISTANCE):
    """Available power of a source with this peak EMF and source resistance."""
    return dbm(emf_amplitude / 2.0, resistance)


def tone_amplitudes(time, signal, frequencies, start, length, step):
    """Peak amplitude of each frequency over [start, start + length).

    The signal is resampled at a fixed step. Each frequency must fit a whole
    number of cycles in the window, so that no tone leaks into another's bin.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be strictly increasing")
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:g} to {start + length:g} s lies outside the waveform "
            f"({time[0]:g} to {time[-1]:g} s)")
    count = int(round(length / step))
    if count < 2 or abs(count * step - length) > 1e-6 * step:
        raise MeasurementError("the window must hold a whole number of steps")

    samples = start + step * np.arange(count)
    resampled = np.interp(samples, time, signal)
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{frequency:g} Hz does not fit the window a whole number of times")
        phasor = np.exp(-2j * np.pi * frequency * (samples - start))
        amplitudes.append(float(2.0 * abs(np.dot(resampled, phasor)) / count))
    return amplitudes


def products(first, second):
    """Lower and upper third-order products of two tones, in either order."""
    low, high = sorted((first, second))
    if low <= 0 or low == high:
        raise MeasurementError("the two tones must be distinct and above zero")
    return 2 * low - high, 2 * high - low


def input_ip3_dbm(input_dbm, fundamentals, intermods):
    """Input IP3 from one level, taking the stronger product.

    input_dbm is the available power of each tone. fundamentals and intermods are
    the output amplitudes of the two tones and of the two third-order products.
    """
    fundamental = dbm(math.sqrt(fundamentals[0] * fundamentals[1]))
    intermod = dbm(max(intermods))
    return input_dbm + (fundamental - intermod) / 2.0


def im3_slope(levels_dbm, intermods_dbm):
    """Rise of the third-order product per dB of input between two levels."""
    if len(levels_dbm) != 2 or len(intermods_dbm) != 2 or levels_dbm[0] == levels_dbm[1]:
        raise MeasurementError("the slope needs two distinct input levels")
    return (intermods_dbm[1] - intermods_dbm[0]) / (levels_dbm[1] - levels_dbm[0])


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    time, (values,) = read_wrdata(path, 1)
    return time, values
