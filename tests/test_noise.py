import math
import shutil

import numpy as np
import pytest

from lna.readers import read_noise
from lna.rf import MeasurementError, noise_figure_db

NOISE_NAMES = ["nf_hg_max_db", "nf_hg_min_db", "nf_3g1_db", "nf_6g_db", "nf_8g_db", "nf_lg_max_db",
               "nf_hg_bond0p5_max_db", "nf_lg_bond0p5_max_db", "nf_hg_bond1_max_db", "nf_lg_bond1_max_db",
               "nf_hg_ch2_db", "nf_hg_ch5_db", "nf_hg_ch9_db", "nf_lg_ch2_db", "nf_lg_ch5_db", "nf_lg_ch9_db"]

# Files of the low-gain range and the bond wire cases, against the figure each gives
MORE_NOISE_FILES = {
    "noise_lg.txt": "nf_lg_max_db",
    "noise_hg_bond0p5.txt": "nf_hg_bond0p5_max_db",
    "noise_lg_bond0p5.txt": "nf_lg_bond0p5_max_db",
    "noise_hg_bond1.txt": "nf_hg_bond1_max_db",
    "noise_lg_bond1.txt": "nf_lg_bond1_max_db",
}


def fill_noise_folder(folder):
    """Give every other run the spectrum of noise.txt."""
    for name in MORE_NOISE_FILES:
        shutil.copy(folder / "noise.txt", folder / name)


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

    fill_noise_folder(tmp_path)
    result = run_module("lna.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, notes = figures(result.stdout)
    assert notes == []
    assert list(printed) == NOISE_NAMES
    assert list(printed.values()) == pytest.approx([expected] * len(NOISE_NAMES), abs=1e-4)


def test_noise_command_on_slope(cases, run_module, figures, tmp_path):
    # F = 2, 1.5, 1.25 at 3.1, 4, 5 GHz, NF = 1 and 2 dB at 5.5 and 6.5 GHz,
    # F = 2.5 and 3 at 7 and 8 GHz. The channel centres fall between the points:
    # 3.9936 GHz near 4 GHz, 6.4896 GHz near 6.5 GHz and 7.9872 GHz near 8 GHz.
    shutil.copy(cases / "noise_slope" / "noise.txt", tmp_path / "noise.txt")
    fill_noise_folder(tmp_path)
    result = run_module("lna.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)
    assert printed == pytest.approx({
        "nf_hg_max_db": 4.7712,
        "nf_hg_min_db": 0.9691,
        "nf_3g1_db": 3.0103,
        "nf_6g_db": 1.5,
        "nf_8g_db": 4.7712,
        **{name: 4.7712 for name in MORE_NOISE_FILES.values()},
        **{f"nf_{label}_ch{number}_db": value for label in ("hg", "lg")
           for number, value in ((2, 1.7698), (5, 1.9896), (9, 4.7611))},
    }, abs=1e-4)


# Each file has F = 20 at 2 and 9 GHz, outside the band, and its own F at 3.1, 5 and 8 GHz
BOND_CASE = {
    "nf_hg_max_db": 4.7712,
    "nf_hg_min_db": 1.7609,
    "nf_3g1_db": 3.0103,
    "nf_6g_db": 2.7643,
    "nf_8g_db": 4.7712,
    "nf_lg_max_db": 9.0309,
    "nf_hg_bond0p5_max_db": 6.0206,
    "nf_lg_bond0p5_max_db": 7.7815,
    "nf_hg_bond1_max_db": 6.9897,
    "nf_lg_bond1_max_db": 10.0,
    "nf_hg_ch2_db": 2.4227,
    "nf_hg_ch5_db": 3.2556,
    "nf_hg_ch9_db": 4.7584,
    "nf_lg_ch2_db": 8.4433,
    "nf_lg_ch5_db": 7.3884,
    "nf_lg_ch9_db": 6.9931,
}


def test_noise_command_on_bond_cases(cases, run_module, figures):
    # noise.txt: F = 2, 1.5, 3, so 6 GHz lies a third of the way from 1.7609 to 4.7712 dB
    # noise_lg.txt: F = 8, 6, 5, worst at 3.1 GHz
    # noise_hg_bond0p5.txt: F = 4, 2, 3, worst at 3.1 GHz
    # noise_lg_bond0p5.txt: F = 5, 4, 6, worst at 8 GHz
    # noise_hg_bond1.txt: F = 2, 3, 5, worst at 8 GHz
    # noise_lg_bond1.txt: F = 10, 8, 6, worst at 3.1 GHz
    result = run_module("lna.noise", cases / "noise_bond")
    assert result.returncode == 0, result.stderr
    printed, notes = figures(result.stdout)
    assert notes == []
    assert list(printed) == NOISE_NAMES
    assert printed == pytest.approx(BOND_CASE, abs=1e-4)


@pytest.mark.parametrize("first, second", [
    ("noise_hg_bond1.txt", "noise_lg_bond1.txt"),
    ("noise_lg.txt", "noise_hg_bond0p5.txt"),
])
def test_noise_command_reads_each_run(cases, run_module, figures, tmp_path, first, second):
    shutil.copytree(cases / "noise_bond", tmp_path, dirs_exist_ok=True)
    shutil.copy(cases / "noise_bond" / first, tmp_path / second)
    shutil.copy(cases / "noise_bond" / second, tmp_path / first)

    result = run_module("lna.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)
    assert printed[MORE_NOISE_FILES[first]] == pytest.approx(BOND_CASE[MORE_NOISE_FILES[second]], abs=1e-4)
    assert printed[MORE_NOISE_FILES[second]] == pytest.approx(BOND_CASE[MORE_NOISE_FILES[first]], abs=1e-4)


@pytest.mark.parametrize("name", MORE_NOISE_FILES)
@pytest.mark.parametrize("broken", ["garbled", "missing"])
def test_noise_command_fails_on_bad_run(cases, run_module, tmp_path, name, broken):
    shutil.copytree(cases / "noise_bond", tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    if broken == "garbled":
        (tmp_path / name).write_text(" frequency       inoise_spectrum\n 3.1e9  1e-9\n 8.0e9\n")

    result = run_module("lna.noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert name in result.stderr


# A 50 ohm (high gain) or 100 ohm (low gain) shunt resistor R at 290 K behind
# the bond wire L. The source sees F = 1 + |50 + j w L|^2 / (50 R), whatever the pad.
def test_bond_wire_noise(cases, run_ngspice, run_module, figures, tmp_path):
    run_ngspice((cases / "resistor_noise_bond.cir").read_text(), tmp_path)

    def worst_db(resistance, inductance):
        return 10 * math.log10(1 + (50 ** 2 + (2 * math.pi * 8e9 * inductance) ** 2) / (50 * resistance))

    result = run_module("lna.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)
    assert printed["nf_hg_max_db"] == pytest.approx(3.0103, abs=1e-4)
    assert printed["nf_lg_max_db"] == pytest.approx(1.7609, abs=1e-4)
    assert printed["nf_hg_bond0p5_max_db"] == pytest.approx(worst_db(50, 0.5e-9), abs=1e-4)
    assert printed["nf_lg_bond0p5_max_db"] == pytest.approx(worst_db(100, 0.5e-9), abs=1e-4)
    assert printed["nf_hg_bond1_max_db"] == pytest.approx(worst_db(50, 1e-9), abs=1e-4)
    assert printed["nf_lg_bond1_max_db"] == pytest.approx(worst_db(100, 1e-9), abs=1e-4)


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
