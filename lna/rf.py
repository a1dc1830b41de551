"""Two-port and noise figures of merit for the LNA testbenches."""

import numpy as np
import skrf

# Band and limits
BAND_LOW_HZ = 3.1e9
BAND_HIGH_HZ = 8.0e9
STEP_FREQUENCY_HZ = 6.0e9
GAIN_THRESHOLD_DB = 10.0

# Stability windows: the specification's, and the one above it that the
# package and gate wiring reach
STABILITY_LOW_HZ = 0.1e9
STABILITY_HIGH_HZ = 30e9
STABILITY_TOP_HZ = 100e9

# Simulated grids are written as floats, so grid points are matched within this window
FREQUENCY_TOLERANCE_HZ = 1e3

# UWB channels in the band, by centre frequency
CHANNEL_WIDTH_HZ = 499.2e6
CHANNEL_CENTRES_HZ = {1: 3.4944e9, 2: 3.9936e9, 5: 6.4896e9, 9: 7.9872e9}

# Coarsest grid that the ripple is taken from, 25 points to a channel
RIPPLE_STEP_HZ = 20e6

# Largest phase step between grid points that unwrapping may take as genuine.
# A group delay of 6.25 ns would reach it on the 20 MHz grid.
PHASE_STEP_LIMIT = np.pi / 2

# Bond wire cases, each with a pad on the chip side
BOND_WIRES = {"bond0p5": 0.5e-9, "bond1": 1e-9}
PAD_CAPACITANCE = 50e-15
PORT_IMPEDANCE = 50.0

# Board shunt capacitor on the port side of 1 nH, which turns the match back
BOARD_CAPACITANCE = 0.35e-12

# Noise reference
SOURCE_RESISTANCE = 50.0
REFERENCE_TEMPERATURE = 290.0
BOLTZMANN = 1.380649e-23


class MeasurementError(Exception):
    """Raised when an input is missing or garbled, or a figure cannot be computed."""


def db20(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def delta(s):
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett stability factor from scikit-rf, over the leading axes of s."""
    s = np.asarray(s, dtype=complex)
    flat = s.reshape(-1, 2, 2)
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1.0, len(flat) + 1), unit="hz"),
                           s=flat)
    k = network.stability.reshape(s.shape[:-2])

    # scikit-rf returns an infinite K wherever S12 S21 = 0, which is right for a
    # unilateral two-port unless the numerator vanishes too
    numerator = 1.0 - np.abs(flat[:, 0, 0]) ** 2 - np.abs(flat[:, 1, 1]) ** 2 + np.abs(delta(flat)) ** 2
    isolated = np.abs(flat[:, 0, 1] * flat[:, 1, 0]) == 0
    if np.any(isolated & (numerator == 0)):
        raise MeasurementError("Rollett K is undefined where S12 S21 and its numerator both vanish")
    return k


def mu_factor(s):
    """Edwards-Sinsky mu of the input side; mu > 1 alone means unconditional stability."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    denominator = np.abs(s22 - delta(s) * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where S22 - delta conj(S11) and S12 S21 both vanish")
    return (1.0 - np.abs(s11) ** 2) / denominator


def window(freq, values, low, high, tolerance=FREQUENCY_TOLERANCE_HZ):
    """Grid points from low to high inclusive; the data must reach both ends."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.size == 0 or freq[0] > low + tolerance or freq[-1] < high - tolerance:
        raise MeasurementError(f"data do not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (freq >= low - tolerance) & (freq <= high + tolerance)
    return freq[inside], values[inside]


def noise_figure_db(inoise, rs=SOURCE_RESISTANCE, t0=REFERENCE_TEMPERATURE):
    """Noise figure from the input-referred noise voltage of a noiseless source resistor.

    inoise is the spectral density in V/sqrt(Hz) at the source EMF. The source's own
    noise is taken at t0 whatever temperature the circuit was simulated at.
    """
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasurementError("input noise must be finite and not negative")
    factor = 1.0 + inoise ** 2 / (4.0 * BOLTZMANN * t0 * rs)
    return 10.0 * np.log10(factor)


def _check_grid(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size == 0:
        raise MeasurementError("frequency and value arrays must be one-dimensional and of equal length")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be strictly increasing")
    return freq, values


def value_at(freq, values, target, tolerance=FREQUENCY_TOLERANCE_HZ):
    """Value at target, interpolated linearly between grid points."""
    freq, values = _check_grid(freq, values)
    if target < freq[0] - tolerance or target > freq[-1] + tolerance:
        raise MeasurementError(
            f"{target / 1e9:g} GHz lies outside the data ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    return float(np.interp(target, freq, values))


def band_slice(freq, values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, tolerance=FREQUENCY_TOLERANCE_HZ):
    """Grid points from low to high inclusive, with interpolated end points where the grid has none."""
    freq, values = _check_grid(freq, values)
    inside = (freq >= low - tolerance) & (freq <= high + tolerance)
    if not np.any(inside):
        raise MeasurementError(f"no frequency inside {low / 1e9:g} to {high / 1e9:g} GHz")
    if freq[0] > low + tolerance or freq[-1] < high - tolerance:
        raise MeasurementError(
            f"data ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz) do not cover "
            f"{low / 1e9:g} to {high / 1e9:g} GHz")

    band_freq = freq[inside]
    band_values = values[inside]
    if band_freq[0] > low + tolerance:
        band_freq = np.insert(band_freq, 0, low)
        band_values = np.insert(band_values, 0, np.interp(low, freq, values))
    if band_freq[-1] < high - tolerance:
        band_freq = np.append(band_freq, high)
        band_values = np.append(band_values, np.interp(high, freq, values))
    return band_freq, band_values


def worst(freq, values, pick, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, tolerance=FREQUENCY_TOLERANCE_HZ):
    """Smallest (pick="min") or largest (pick="max") value over the band, and its frequency."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    band_freq, band_values = band_slice(freq, values, low, high, tolerance)
    if np.any(np.isnan(band_values)):
        raise MeasurementError("values in the band contain NaN")
    index = int(np.argmin(band_values) if pick == "min" else np.argmax(band_values))
    return float(band_values[index]), float(band_freq[index])


def channel_edges(number):
    """Lower and upper edge of a UWB channel in Hz."""
    try:
        centre = CHANNEL_CENTRES_HZ[number]
    except KeyError:
        raise MeasurementError(f"no UWB channel {number} in the band") from None
    return centre - CHANNEL_WIDTH_HZ / 2, centre + CHANNEL_WIDTH_HZ / 2


def same_grid(freq, other, tolerance=FREQUENCY_TOLERANCE_HZ):
    """Raise unless two sweeps have the same frequencies."""
    freq = np.asarray(freq, dtype=float)
    other = np.asarray(other, dtype=float)
    if freq.shape != other.shape or np.any(np.abs(freq - other) > tolerance):
        raise MeasurementError("the two sweeps do not share one frequency grid")


def group_delay(freq, s21):
    """Group delay -d(phase)/d(omega) of s21 in seconds, at every grid point."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 3:
        raise MeasurementError("the group delay needs a sweep of 3 points or more")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be strictly increasing")
    if not np.all(np.isfinite(s21)):
        raise MeasurementError("S21 contains NaN or infinite values")
    if np.any(s21 == 0):
        raise MeasurementError("S21 vanishes, so its phase is undefined")

    phase = np.unwrap(np.angle(s21))
    steps = np.abs(np.diff(phase))
    if np.any(steps > PHASE_STEP_LIMIT):
        where = freq[int(np.argmax(steps))]
        raise MeasurementError(
            f"S21 turns by {np.degrees(np.max(steps)):.0f} degrees in one step at {where / 1e9:g} GHz, "
            f"too far to unwrap its phase")

    # Second-order differences, central inside the sweep and one-sided at its ends
    return np.gradient(-phase, 2.0 * np.pi * freq, edge_order=2)


def ripple(freq, values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, step=RIPPLE_STEP_HZ,
           tolerance=FREQUENCY_TOLERANCE_HZ):
    """Largest less smallest value from low to high, on a grid no coarser than step."""
    band_freq, band_values = band_slice(freq, values, low, high, tolerance)
    if np.any(np.isnan(band_values)):
        raise MeasurementError("values in the band contain NaN")
    largest_step = float(np.max(np.diff(band_freq), initial=0.0))
    if largest_step > step + tolerance:
        raise MeasurementError(
            f"grid steps up to {largest_step / 1e6:g} MHz in {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"the ripple needs {step / 1e6:g} MHz or less")
    return float(np.max(band_values) - np.min(band_values))


def behind_bond_wire(freq, s11, inductance, capacitance=PAD_CAPACITANCE, board=0.0, z0=PORT_IMPEDANCE):
    """S11 seen through a series inductance, with a shunt capacitance on the
    device side and an optional board capacitance on the port side.

    s11 is the device's own input reflection with its output terminated, as a
    two-port file gives it.
    """
    omega = 2.0 * np.pi * np.asarray(freq, dtype=float)
    s11 = np.asarray(s11, dtype=complex)

    # ABCD of board capacitor, inductor and pad in turn, then its S-parameters
    a = 1.0 - omega ** 2 * inductance * capacitance
    b = 1j * omega * inductance
    c = 1j * omega * board * a + 1j * omega * capacitance
    d = 1.0 - omega ** 2 * inductance * board
    denominator = a + b / z0 + c * z0 + d
    t11 = (a + b / z0 - c * z0 - d) / denominator
    t22 = (-a + b / z0 - c * z0 + d) / denominator
    t21 = 2.0 / denominator

    loop = 1.0 - t22 * s11
    if np.any(loop == 0):
        raise MeasurementError("the device's reflection cancels the bond wire's, S11 is undefined")
    return t11 + t21 * t21 * s11 / loop


def _crossing(f1, v1, f2, v2, threshold):
    return f1 + (threshold - v1) * (f2 - f1) / (v2 - v1)


def band_edges(freq, gain_db, threshold=GAIN_THRESHOLD_DB, low=None, high=None,
               tolerance=FREQUENCY_TOLERANCE_HZ):
    """Edges of the region at or above threshold that contains the gain peak.

    The peak is looked for between low and high (the whole curve if not given).
    Crossings are interpolated linearly in dB, and a region running off the data
    ends at the first or last frequency. Returns None if the peak stays below threshold.
    """
    freq, gain_db = _check_grid(freq, gain_db)
    if np.any(np.isnan(gain_db)):
        raise MeasurementError("gain contains NaN")

    search = np.ones(freq.size, dtype=bool)
    if low is not None:
        search &= freq >= low - tolerance
    if high is not None:
        search &= freq <= high + tolerance
    if not np.any(search):
        raise MeasurementError("no frequency in the range searched for the gain peak")

    candidates = np.flatnonzero(search)
    peak = int(candidates[np.argmax(gain_db[candidates])])
    if gain_db[peak] < threshold:
        return None

    first = peak
    while first > 0 and gain_db[first - 1] >= threshold:
        first -= 1
    last = peak
    while last < freq.size - 1 and gain_db[last + 1] >= threshold:
        last += 1

    if first == 0:
        edge_low = freq[0]
    else:
        edge_low = _crossing(freq[first - 1], gain_db[first - 1], freq[first], gain_db[first], threshold)
    if last == freq.size - 1:
        edge_high = freq[-1]
    else:
        edge_high = _crossing(freq[last], gain_db[last], freq[last + 1], gain_db[last + 1], threshold)
    return float(edge_low), float(edge_high)

