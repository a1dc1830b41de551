import math
from pathlib import Path

import numpy as np
import pytest

from lna import compression, twotone
from lna.rf import MeasurementError

CASES = Path(__file__).parent / "cases"
STEP = 1e-12
LEVELS = [-40, -39, *range(-30, -9)]


def write_tone(path, a1, a3, level_dbm, seed=1):
    """A 6.5 GHz tone of this level through y = a1 x - a3 x^3, on a jittered grid as ngspice writes it."""
    rng = np.random.default_rng(seed)
    stop = compression.SETTLE + compression.WINDOW
    steps = STEP * (0.6 + 0.4 * rng.random(int(1.3 * stop / STEP)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop * 1.01]
    amplitude = math.sqrt(2 * twotone.LOAD_RESISTANCE * 1e-3 * 10 ** (level_dbm / 10))
    x = amplitude * np.cos(2 * np.pi * compression.FREQUENCY * time + 0.4)
    np.savetxt(path, np.column_stack([time, a1 * x - a3 * x ** 3]))
    return path


def sweep(directory, a1, a3, levels=LEVELS):
    amplitudes = [compression.fundamental(write_tone(directory / f"tone_{index}.txt", a1, a3, level, index),
                                          STEP)
                  for index, level in enumerate(levels)]
    return compression.compression_point(levels, amplitudes)


def cubic_point(a1, a3):
    amplitude = math.sqrt(0.145 * a1 / a3)
    return twotone.dbm(amplitude), twotone.dbm(10 ** (-1 / 20) * a1 * amplitude)


def test_known_cubic(tmp_path):
    a1, a3 = 5.0, 400.0
    expected_in, expected_out = cubic_point(a1, a3)
    assert -20 < expected_in < -15
    input_dbm, output_dbm = sweep(tmp_path, a1, a3)
    assert input_dbm == pytest.approx(expected_in, abs=0.05)
    assert output_dbm == pytest.approx(expected_out, abs=0.05)
    assert output_dbm - input_dbm == pytest.approx(20 * math.log10(a1) - 1, abs=0.01)

    # a cubic twice as strong lowers both points by 3 dB
    input_dbm, output_dbm = sweep(tmp_path, a1, 2 * a3)
    assert input_dbm == pytest.approx(expected_in - 3.01, abs=0.05)
    assert output_dbm == pytest.approx(expected_out - 3.01, abs=0.05)


def test_levels_in_either_order():
    levels = [-40, -39, -20, -19, -18, -17]
    gains = [10.0, 10.0, 9.9, 9.5, 8.8, 9.2]
    amplitudes = [math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain) / 10)) for level, gain in zip(levels, gains)]

    # the first level past 1 dB, although the gain recovers above it
    expected = -19 + 0.5 / 0.7
    forward = compression.compression_point(levels, amplitudes)
    backward = compression.compression_point(levels[::-1], amplitudes[::-1])
    shuffled = [3, 0, 5, 1, 4, 2]
    mixed = compression.compression_point([levels[i] for i in shuffled], [amplitudes[i] for i in shuffled])
    for point in (forward, backward, mixed):
        assert point[0] == pytest.approx(expected, abs=1e-9)
        assert point[1] == pytest.approx(expected + 9.0, abs=1e-9)


def test_compressed_stops_the_sweep():
    levels = [-40, -39, -20, -19]
    amplitudes = [math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + 10) / 10)) for level in levels]
    assert not compression.compressed(levels, amplitudes)
    amplitudes[-1] *= 10 ** (-1.2 / 20)
    assert compression.compressed(levels, amplitudes)
    assert compression.compressed(levels[::-1], amplitudes[::-1])
    assert not compression.compressed(levels[:2], amplitudes[:2])


def test_sweep_without_compression_fails(tmp_path):
    with pytest.raises(MeasurementError, match="short of 1 dB"):
        sweep(tmp_path, 5.0, 0.0)

    # an expanding characteristic never compresses either
    with pytest.raises(MeasurementError, match="short of 1 dB"):
        sweep(tmp_path, 5.0, -400.0)

    # a sweep that stops under the compression point
    with pytest.raises(MeasurementError, match="short of 1 dB"):
        sweep(tmp_path, 5.0, 400.0, LEVELS[:-8])


def test_sweep_starting_compressed_fails(tmp_path):
    with pytest.raises(MeasurementError, match="small-signal"):
        sweep(tmp_path, 5.0, 400.0, [-20, -19, -18, -17, -16])


def test_bad_level_lists_fail():
    amplitudes = [0.1, 0.1, 0.05]
    with pytest.raises(MeasurementError, match="twice"):
        compression.compression_point([-40, -30, -30], amplitudes)
    with pytest.raises(MeasurementError, match="one output amplitude"):
        compression.compression_point([-40, -30], amplitudes)
    with pytest.raises(MeasurementError, match="three levels"):
        compression.compression_point([-40, -30], amplitudes[:2])
    with pytest.raises(MeasurementError):
        compression.compression_point([-40, -30, math.nan], amplitudes)
    with pytest.raises(MeasurementError):
        compression.compression_point([-40, -30, -20], [0.1, 0.0, 0.05])


def test_garbled_or_missing_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        compression.fundamental(tmp_path / "missing.txt", STEP)
    with pytest.raises(MeasurementError):
        compression.fundamental(CASES / "tone_garbled.txt", STEP)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        compression.fundamental(CASES / "tone_short.txt", STEP)

    path = write_tone(tmp_path / "tone.txt", 5.0, 0.0, -30)
    data = np.loadtxt(path)
    data[5000, 1] = np.nan
    np.savetxt(path, data)
    with pytest.raises(MeasurementError):
        compression.fundamental(path, STEP)


def test_two_tone_figures():
    fundamentals = [0.1, 0.1]
    results = [(-30.0, fundamentals, [1e-4, 3e-4]), (-40.0, [0.01, 0.01], [1e-4 / 10 ** 1.5, 3e-4 / 10 ** 1.5])]
    figures = dict(line.split(" = ") for line in compression.two_tone_figures(results, "hg"))
    assert float(figures["iip3_hg_dbm"]) == pytest.approx(-30.0 + 20 * math.log10(0.1 / 3e-4) / 2, abs=1e-4)
    assert float(figures["im3_slope_hg"]) == pytest.approx(3.0, abs=1e-4)
    assert float(figures["two_tone_gain_hg_db"]) == pytest.approx(twotone.dbm(0.1) + 30.0, abs=1e-4)


def test_model_deck_needs_its_ports(tmp_path):
    parameters = {"hg": {"gm_cs": 0.02}}
    with pytest.raises(MeasurementError, match="c_block"):
        compression.model_deck("hg", parameters, {"c_pad": 1e-13}, "", "one tone", STEP, 1e-9,
                               tmp_path / "out.txt")
    with pytest.raises(MeasurementError, match="lg"):
        compression.model_deck("lg", parameters, {"c_pad": 1e-13, "c_block": 1e-11}, "", "one tone", STEP,
                               1e-9, tmp_path / "out.txt")
    deck = compression.model_deck("hg", parameters, {"c_pad": 1e-13, "c_block": 1e-11},
                                  "vtone source 0 sin(0 0.01 6.5e9)", "one tone", STEP, 1e-9,
                                  tmp_path / "out.txt")
    assert "rsrc source pad 50" in deck and "cblock pad rfin 1e-11" in deck
    assert ".model lna_hg lna_model gm_cs=0.02" in deck


def test_level_names():
    assert compression.level_name(-40) == "m40dbm"
    assert compression.level_name(0) == "p0dbm"
    assert compression.level_name(3) == "p3dbm"
