import math

import numpy as np
import pytest

from lna.readers import read_noise
from lna.rf import MeasurementError, noise_figure_db

NOISE_NAMES = ["nf_hg_max_db", "nf_hg_min_db", "nf_3g1_db", "nf_6g_db", "nf_8g_db"]


def test_noise_figure_formula():
    # The source's own noise at 290 K is 4 k T R = 8.00776e-19 V^2/Hz
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise_figure_db(np.array([0.0, source, math.sqrt(3) * source])) == pytest.approx(
        [0.0, 3.0103, 6.0206], abs=1e-4)
    assert noise_figure_db(source, rs=100.0) == pytest.approx(1.7609, abs=1e-4)


def test_noise_figure_rejects_nan():
    with pytest.raises(MeasurementError):
        noise_figure_db(np.array([1e-9, np.nan]))


# The 6.02 dB Pi attenuator has a loss L = 4 between matched 50 ohm ports, so
# F = 1 + (L - 1) T / 290: exactly 4 (6.0206 dB) at 290 K and 4.7050 (6.7256 dB) at 85 C.
@pytest.mark.parametrize("temperature, expected", [("16.85", 6.0206), ("85", 6.7256)])
def test_attenuator_noise(cases, run_ngspice, run_module, figures, tmp_path, temperature, expected):
    deck = (cases / "attenuator_noise.cir").read_text()
    assert ".temp 16.85\n" in deck
    run_ngspice(deck.replace(".temp 16.85\n", f".temp {temperature}\n"), tmp_path)

    freq, inoise = read_noise(tmp_path / "noise.txt")
    assert freq.size == 50
    assert freq[0] == pytest.approx(3.1e9)
    assert freq[-1] == pytest.approx(8.0e9)
    assert noise_figure_db(inoise) == pytest.approx(expected, abs=1e-4)

    result = run_module("lna.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, notes = figures(result.stdout)
    assert notes == []
    assert list(printed) == NOISE_NAMES
    assert list(printed.values()) == pytest.approx([expected] * 5, abs=1e-4)


def test_noise_command_on_slope(cases, run_module, figures):
    # F = 2, 1.5, 1.25 at 3.1, 4, 5 GHz, NF = 1 and 2 dB at 5.5 and 6.5 GHz,
    # F = 2.5 and 3 at 7 and 8 GHz
    result = run_module("lna.noise", cases / "noise_slope")
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)
    assert printed == pytest.approx({
        "nf_hg_max_db": 4.7712,
        "nf_hg_min_db": 0.9691,
        "nf_3g1_db": 3.0103,
        "nf_6g_db": 1.5,
        "nf_8g_db": 4.7712,
    }, abs=1e-4)


def test_missing_noise_vector(cases, run_module):
    with pytest.raises(MeasurementError, match="inoise_spectrum"):
        read_noise(cases / "noise_no_inoise" / "noise.txt")

    result = run_module("lna.noise", cases / "noise_no_inoise")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "inoise_spectrum" in result.stderr


def test_missing_noise_file(run_module, tmp_path):
    result = run_module("lna.noise", tmp_path)
    assert result.returncode != 0
    assert "noise.txt" in result.stderr


@pytest.mark.parametrize("text", [
    " frequency       inoise_spectrum\n 3.1e9  1e-9\n 8.0e9\n",
    " frequency       inoise_spectrum\n 3.1e9  1e-9\n 8.0e9  x\n",
    " frequency       inoise_spectrum\n 3.1e9  1e-9\n 8.0e9  nan\n",
    " frequency       inoise_spectrum\n",
])
def test_garbled_noise_file(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_noise(path)


def test_noise_outside_band(run_module, tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency       inoise_spectrum\n 1e9  1e-9\n 2e9  1e-9\n")
    result = run_module("lna.noise", tmp_path)
    assert result.returncode != 0
    assert "no frequency inside" in result.stderr
