import shutil

import numpy as np
import pytest

from lna.readers import read_s2p
from lna.rf import (MeasurementError, band_edges, behind_bond_wire, channel_edges, db20, delta, group_delay,
                    mu_factor, ripple, rollett_k, same_grid, value_at, window, worst)

GHZ = 1e9


# Known two-ports

def test_matched_attenuator(cases):
    freq, s = read_s2p(cases / "attenuator_6db.s2p")

    # S21 = 0.5, S11 = S22 = 0: |delta| = 0.5^2, K = (1 + 0.25^2) / (2 * 0.25)
    assert freq == pytest.approx([1 * GHZ, 6 * GHZ, 10 * GHZ])
    assert db20(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert np.abs(delta(s)) == pytest.approx(0.25, abs=1e-9)
    assert rollett_k(s) == pytest.approx(2.125, abs=1e-9)


def test_potentially_unstable_two_port(cases):
    _, s = read_s2p(cases / "unstable.s2p")

    # delta = 0.8j * 0.5j - 0.1 * 4 = -0.8
    # K = (1 - 0.64 - 0.25 + 0.64) / (2 * 0.4) = 0.9375
    assert delta(s) == pytest.approx(-0.8 + 0j, abs=1e-9)
    assert rollett_k(s) == pytest.approx(0.9375, abs=1e-9)
    assert db20(s[:, 1, 0]) == pytest.approx(12.0412, abs=1e-4)


def test_lossless_series_inductor(cases):
    _, s = read_s2p(cases / "series_inductor.s2p")

    # |S21|^2 = 0.8, 0.5, 0.2 at X = 50, 100, 200 ohm
    assert np.abs(delta(s)) == pytest.approx(1.0, abs=1e-9)
    assert rollett_k(s) == pytest.approx(1.0, abs=1e-9)
    assert db20(s[:, 1, 0]) == pytest.approx([-0.9691, -3.0103, -6.9897], abs=1e-4)


def hand_k(s):
    numerator = 1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]) ** 2
    return numerator / (2 * abs(s[0, 1] * s[1, 0]))


@pytest.mark.parametrize("name", ["attenuator_6db.s2p", "unstable.s2p", "series_inductor.s2p"])
def test_k_from_scikit_rf_against_hand_formula(cases, name):
    _, s = read_s2p(cases / name)
    assert rollett_k(s) == pytest.approx([hand_k(point) for point in s], rel=1e-12)
    assert rollett_k(s[1]) == pytest.approx(hand_k(s[1]), rel=1e-12)


def test_k_of_unilateral_and_undefined_points():
    unilateral = np.array([[0.2, 0.0], [3.0, 0.1]], dtype=complex)
    assert rollett_k(unilateral) == np.inf
    undefined = np.array([[1.0, 0.0], [3.0, 0.0]], dtype=complex)
    with pytest.raises(MeasurementError):
        rollett_k(undefined)


def test_ngspice_attenuator_file(cases, run_ngspice, tmp_path):
    run_ngspice((cases / "attenuator_sp.cir").read_text(), tmp_path)
    freq, s = read_s2p(tmp_path / "hg.s2p")

    assert freq.size == 1000
    assert freq[0] == pytest.approx(0.1 * GHZ)
    assert freq[-1] == pytest.approx(100 * GHZ)
    assert db20(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert np.abs(delta(s)) == pytest.approx(0.25, abs=1e-6)
    assert rollett_k(s) == pytest.approx(2.125, abs=1e-6)


# Worst pick

GRID = np.array([2.0, 3.1, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]) * GHZ


@pytest.mark.parametrize("values, pick, expected", [
    ([-9, 1, 2, 3, 4, 5, 6, -9], "min", (1, 3.1 * GHZ)),
    ([-9, 6, 5, 4, 3, 2, 1, -9], "min", (1, 8.0 * GHZ)),
    ([99, 6, 5, 4, 3, 2, 1, 99], "max", (6, 3.1 * GHZ)),
    ([99, 1, 2, 3, 4, 5, 6, 99], "max", (6, 8.0 * GHZ)),
])
def test_worst_at_band_ends(values, pick, expected):
    value, where = worst(GRID, np.array(values, dtype=float), pick)
    assert value == expected[0]
    assert where == pytest.approx(expected[1])


def test_worst_matches_grid_within_tolerance():
    freq = np.array([3.1 * GHZ - 10.0, 5 * GHZ, 8.0 * GHZ + 10.0])
    assert worst(freq, np.array([4.0, 2.0, 3.0]), "max") == (4.0, pytest.approx(3.1 * GHZ - 10.0))


def test_worst_interpolates_band_ends_off_grid():
    freq = np.array([3.0, 5.0, 9.0]) * GHZ
    values = np.array([0.0, 2.0, 6.0])

    # One unit per GHz on both segments: 0.1 at 3.1 GHz and 5 at 8 GHz
    assert worst(freq, values, "min") == (pytest.approx(0.1), pytest.approx(3.1 * GHZ))
    assert worst(freq, values, "max") == (pytest.approx(5.0), pytest.approx(8.0 * GHZ))


def test_worst_needs_points_inside_band():
    with pytest.raises(MeasurementError, match="no frequency inside"):
        worst(np.array([1.0, 10.0]) * GHZ, np.array([1.0, 2.0]), "min")


def test_worst_needs_whole_band():
    with pytest.raises(MeasurementError, match="do not cover"):
        worst(np.array([4.0, 5.0, 9.0]) * GHZ, np.array([1.0, 2.0, 3.0]), "min")


def test_value_at_interpolates():
    freq = np.array([5.5, 6.5]) * GHZ
    assert value_at(freq, np.array([15.5, 16.5]), 6 * GHZ) == pytest.approx(16.0)
    with pytest.raises(MeasurementError):
        value_at(freq, np.array([15.5, 16.5]), 7 * GHZ)


# Band edges

def parabola(freq):
    return 16.0 - (freq / GHZ - 6.0) ** 2


def test_band_edges_of_parabola():
    freq = np.round(np.arange(1, 301) * 0.1, 1) * GHZ
    edges = band_edges(freq, parabola(freq), 10.0)

    # Crossings at 6 -+ sqrt(6) GHz fall between 3.5 / 3.6 and 8.4 / 8.5 GHz,
    # where the curve is 9.75 / 10.24 dB, so the interpolated edges are 3.5 + 0.1 * 0.25 / 0.49
    # and 8.5 - 0.1 * 0.25 / 0.49
    assert edges == pytest.approx((3.551020 * GHZ, 8.448980 * GHZ), abs=1e3)


def test_band_edges_keep_region_of_band_peak():
    freq = np.round(np.arange(1, 301) * 0.1, 1) * GHZ
    gain = parabola(freq)
    gain[freq > 20 * GHZ] = 30.0

    edges = band_edges(freq, gain, 10.0, low=3.1 * GHZ, high=8.0 * GHZ)
    assert edges == pytest.approx((3.551020 * GHZ, 8.448980 * GHZ), abs=1e3)


def test_band_edges_run_to_ends_of_file():
    freq = np.array([1.0, 2.0, 3.0, 4.0]) * GHZ
    assert band_edges(freq, np.array([8.0, 12.0, 14.0, 11.0]), 10.0) == pytest.approx((1.5 * GHZ, 4.0 * GHZ))
    assert band_edges(freq, np.array([12.0, 14.0, 11.0, 9.0]), 10.0) == pytest.approx((1.0 * GHZ, 3.5 * GHZ))


def test_band_edges_never_reached():
    freq = np.round(np.arange(1, 301) * 0.1, 1) * GHZ
    assert band_edges(freq, parabola(freq) - 6.5, 10.0) is None


# Garbled input

@pytest.mark.parametrize("row", [
    "2e9 0 0 0.5 0 0.5 0 0 0 0",
    "2e9 0 0 0.5 abc 0.5 0 0 0",
    "2e9 0 0 0.5 nan 0.5 0 0 0",
    "2e9 0 0 0.5",
])
def test_bad_rows_raise(tmp_path, row):
    path = tmp_path / "bad.s2p"
    path.write_text(f"# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 0 0 0\n{row}\n3e9 0 0 0.5 0 0.5 0 0 0\n")
    with pytest.raises(MeasurementError):
        read_s2p(path)


def test_one_port_file_raises(tmp_path):
    path = tmp_path / "one.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0\n2e9 0.1 0\n")
    with pytest.raises(MeasurementError):
        read_s2p(path)


def test_garbled_file_raises(cases):
    with pytest.raises(MeasurementError, match="line 7"):
        read_s2p(cases / "garbled.s2p")


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_s2p(tmp_path / "hg.s2p")


# Command line

EXPECTED = {
    "s21_hg_min_db": 12.0,
    "s21_hg_max_db": 16.5,
    "s21_hg_6g_db": 16.0,
    "s21_lg_6g_db": 5.5,
    "step_6g_db": 10.5,

    # Low gain and step at the band edges, 2 and 3 dB against 12 and 13 dB
    "s21_lg_3g1_db": 2.0,
    "step_3g1_db": 10.0,
    "s21_lg_8g_db": 3.0,
    "step_8g_db": 10.0,
    "s11_hg_max_db": -8.0,
    "s11_lg_max_db": -7.5,

    # Smallest K of both files at the 6.5 GHz peak, largest |delta| out of band
    # (10 GHz high gain, 1 GHz low gain)
    "k_hg_min": 7.1582,
    "delta_hg_max": 0.06165,
    "k_lg_min": 24.2408,
    "delta_lg_max": 0.07442,

    # Above 30 GHz both files share their rows. At 100 GHz S11 = 0.3,
    # S21 = 0.2, S12 = 0.05, S22 = 0.2: delta = 0.05, K = 0.8725 / 0.02,
    # mu = 0.91 / (0.2 - 0.015 + 0.01)
    "k_hg_hf_min": 43.625,
    "delta_hg_hf_max": 0.05,
    "mu_hg_hf_min": 4.66667,
    "k_lg_hf_min": 43.625,
    "delta_lg_hf_max": 0.05,
    "mu_lg_hf_min": 4.66667,

    # Whole sweep: both files reach their lowest mu at 100 GHz, and their
    # largest |S11| at 10 GHz (high gain) and 0.1 GHz (low gain)
    "mu_hg_min": 4.66667,
    "mu_hg_min_ghz": 100.0,
    "s11_hg_peak": 0.79433,
    "mu_lg_min": 4.66667,
    "mu_lg_min_ghz": 100.0,
    "s11_lg_peak": 0.79433,

    # 2 + 1.1 * (10 - 8) / (12 - 8) and 8 + (13 - 10) / (13 - 9)
    "band_low_ghz": 2.55,
    "band_high_ghz": 8.75,

    # The fine high-gain S21 rises from 12 dB at 3 GHz by 1 dB/GHz, and by 2 dB/GHz
    # above 7.5 GHz. Single points add -6, -4, -2, +3 and +8 dB at 3.05, 3.2, 4.0,
    # 6.5 and 8.1 GHz. The band spans 8.2 dB at 3.2 GHz to 18.5 dB at 6.5 GHz.
    "ripple_hg_band_db": 10.3,
    "ripple_hg_ch1_db": 0.4992,
    "ripple_hg_ch2_db": 2.2432,
    "ripple_hg_ch5_db": 3.26,
    "ripple_hg_ch9_db": 8.7248,

    # A matched device (high gain) and a 100 ohm one (low gain) behind the bond
    # wire and 50 fF pad, Z = j w L + Zd / (1 + j w C Zd). The worst is at 8 GHz
    # but for the 100 ohm device behind 0.5 nH, at 3.1 GHz.
    "s11_hg_bond0p5_max_db": -14.5295,
    "s11_lg_bond0p5_max_db": -9.6526,
    "s11_hg_bond1_max_db": -7.8283,
    "s11_lg_bond1_max_db": -9.0840,

    # The same behind 1 nH with 0.35 pF across the port, both worst at 8 GHz
    "s11_hg_bond1_board_max_db": -8.9296,
    "s11_lg_bond1_board_max_db": -5.3686,

    # High-gain S21 at the channel centres against a flat -6.0206 dB in low gain.
    # Channel 2's centre lies 0.36 of the way from 3.99 GHz (12.99 dB) to the
    # 11 dB point at 4.0 GHz. The low-gain S21 is flat, so each step spreads
    # as far as the high-gain ripple in its channel.
    "s21_hg_ch2_db": 12.2736,
    "s21_lg_ch2_db": -6.0206,
    "step_ch2_db": 18.2942,
    "step_ch2_spread_db": 2.2432,
    "s21_hg_ch5_db": 15.4896,
    "s21_lg_ch5_db": -6.0206,
    "step_ch5_db": 21.5102,
    "step_ch5_spread_db": 3.26,
    "s21_hg_ch9_db": 17.4744,
    "s21_lg_ch9_db": -6.0206,
    "step_ch9_db": 23.4950,
    "step_ch9_spread_db": 8.7248,

    # Real S21, so no delay anywhere, and flat S22 and S12 in both files
    **{f"gd_{label}_ch{number}_{kind}ps": 0.0
       for label in ("hg", "lg") for number in (2, 5, 9) for kind in ("", "var_")},
    **{f"gd_step_ch{number}_ps": 0.0 for number in (2, 5, 9)},
    **{f"gd_{label}_band_{kind}_ps": 0.0 for label in ("hg", "lg") for kind in ("min", "max")},
    "s22_hg_max_db": -20.0,
    "s22_lg_max_db": -20.0,
    "s12_hg_max_db": -40.0,
    "s12_lg_max_db": -40.0,

    # The high-gain fine file is matched at the input, so its S11 has no finite
    # level, and the low-gain one is a 100 ohm device (|S11| = 1/3)
    **{f"{name}_{label}_ch{number}_max_db": value
       for label, s11 in (("hg", float("-inf")), ("lg", -9.5424)) for number in (2, 5, 9)
       for name, value in (("s11", s11), ("s22", -20.0), ("s12", -40.0))},
}


def test_sp_command(cases, run_module, figures):
    result = run_module("lna.sp", cases / "two_port_gain")
    assert result.returncode == 0, result.stderr
    printed, notes = figures(result.stdout)
    assert notes == []
    assert printed.keys() == EXPECTED.keys()
    for name, value in EXPECTED.items():
        assert printed[name] == pytest.approx(value, abs=1e-4), name


def test_sp_command_folder_defaults(cases, run_module):
    folder = cases / "two_port_gain"
    expected = run_module("lna.sp", folder).stdout

    assert run_module("lna.sp", environment={"SIGNOFF_DIR": str(folder)}).stdout == expected
    assert run_module("lna.sp", cwd=folder).stdout == expected


def test_sp_command_without_band(cases, run_ngspice, run_module, figures, tmp_path):
    run_ngspice((cases / "attenuator_sp_fine.cir").read_text(), tmp_path)
    result = run_module("lna.sp", tmp_path)
    assert result.returncode == 0, result.stderr

    printed, notes = figures(result.stdout)
    assert printed["s21_hg_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert printed["step_6g_db"] == pytest.approx(0.0, abs=1e-4)
    assert printed["k_lg_min"] == pytest.approx(2.125, abs=1e-4)
    assert printed["delta_hg_max"] == pytest.approx(0.25, abs=1e-4)
    assert printed["k_hg_hf_min"] == pytest.approx(2.125, abs=1e-4)
    assert printed["mu_lg_hf_min"] == pytest.approx(4.0, abs=1e-4)
    assert "band_low_ghz" not in printed and "band_high_ghz" not in printed
    assert len(notes) == 1 and "never reaches 10 dB" in notes[0]

    # A flat and matched attenuator, so the ripple vanishes and the bond wires
    # give the matched device's figures of the test above
    for name in ("band", "ch1", "ch2", "ch5", "ch9"):
        assert printed[f"ripple_hg_{name}_db"] == pytest.approx(0.0, abs=1e-4)
    for label in ("hg", "lg"):
        assert printed[f"s11_{label}_bond0p5_max_db"] == pytest.approx(-14.5295, abs=1e-4)
        assert printed[f"s11_{label}_bond1_max_db"] == pytest.approx(-7.8283, abs=1e-4)
        assert printed[f"s11_{label}_bond1_board_max_db"] == pytest.approx(-8.9296, abs=1e-4)


SP_FILES = ["hg.s2p", "lg.s2p", "hg_fine.s2p", "lg_fine.s2p"]


@pytest.mark.parametrize("name", SP_FILES)
@pytest.mark.parametrize("broken", ["garbled", "missing"])
def test_sp_command_fails_on_bad_input(cases, run_module, tmp_path, name, broken):
    for other in SP_FILES:
        shutil.copy(cases / "two_port_gain" / other, tmp_path / other)
    (tmp_path / name).unlink()
    if broken == "garbled":
        shutil.copy(cases / "garbled.s2p", tmp_path / name)

    result = run_module("lna.sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert name in result.stderr


def test_sp_command_reads_each_range_fine_sweep(cases, run_module, figures, tmp_path):
    for name in SP_FILES:
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)
    shutil.copy(cases / "two_port_gain" / "hg_fine.s2p", tmp_path / "lg_fine.s2p")
    shutil.copy(cases / "two_port_gain" / "lg_fine.s2p", tmp_path / "hg_fine.s2p")

    result = run_module("lna.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)
    for bond in ("bond0p5", "bond1"):
        assert printed[f"s11_hg_{bond}_max_db"] == pytest.approx(EXPECTED[f"s11_lg_{bond}_max_db"], abs=1e-4)
        assert printed[f"s11_lg_{bond}_max_db"] == pytest.approx(EXPECTED[f"s11_hg_{bond}_max_db"], abs=1e-4)

    # The low-gain test file has a flat S21
    assert printed["ripple_hg_band_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("keep, message", [
    (lambda ghz: round(ghz * 100) % 10 == 0, "ripple needs"),
    (lambda ghz: ghz <= 8.2, "do not cover"),
])
def test_sp_command_needs_fine_sweep_over_channels(cases, run_module, tmp_path, keep, message):
    for name in SP_FILES:
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)

    # Thin the fine sweep to 100 MHz steps, or end it inside channel 9
    lines = (cases / "two_port_gain" / "hg_fine.s2p").read_text().splitlines()
    header = [line for line in lines if not line.startswith(" ")]
    rows = [line for line in lines if line.startswith(" ")]
    kept = [line for line in rows if keep(float(line.split()[0]) / GHZ)]
    assert 0 < len(kept) < len(rows)
    (tmp_path / "hg_fine.s2p").write_text("\n".join(header + kept) + "\n")

    result = run_module("lna.sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# Edwards-Sinsky mu

def test_mu_of_matched_attenuator(cases):
    _, s = read_s2p(cases / "attenuator_6db.s2p")

    # S11 = S22 = 0, S12 S21 = 0.25: mu = 1 / 0.25
    assert mu_factor(s) == pytest.approx(4.0, abs=1e-9)


def test_mu_of_potentially_unstable_two_port(cases):
    _, s = read_s2p(cases / "unstable.s2p")

    # S11 = 0.8j, S22 = 0.5j, delta = -0.8: mu = (1 - 0.64) / (|0.5j - 0.64j| + 0.4)
    assert mu_factor(s) == pytest.approx(0.36 / 0.54, abs=1e-9)


def write_dip(path, dip_ghz, s11):
    """A matched 6 dB attenuator from 0.1 to 100 GHz, but for one unstable point."""
    lines = ["# Hz S RI R 50"]
    for ghz in (0.1, 3.1, 6.0, 8.0, 10.0, 30.0, 47.0, 100.0):
        if ghz == dip_ghz:
            lines.append(f"{ghz * GHZ:.6e} 0 {s11} 4 0 0.1 0 0 0.5")
        else:
            lines.append(f"{ghz * GHZ:.6e} 0 0 0.5 0 0.5 0 0 0")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("high, low", [((47.0, 1.1), (3.1, 0.8)), ((3.1, 0.8), (47.0, 1.1))])
def test_sp_command_finds_each_range_lowest_mu(cases, run_module, figures, tmp_path, high, low):
    write_dip(tmp_path / "hg.s2p", *high)
    write_dip(tmp_path / "lg.s2p", *low)
    for name in ("hg_fine.s2p", "lg_fine.s2p"):
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)
    result = run_module("lna.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)

    # S11 = j a, S22 = j 0.5, S12 S21 = 0.4, delta = -0.5 a - 0.4:
    # mu = (1 - a^2) / (|0.5 j - (0.5 a + 0.4) j a| + 0.4)
    def mu(a):
        return (1 - a * a) / (abs(0.5 - (0.5 * a + 0.4) * a) + 0.4)

    for label, (ghz, a) in (("hg", high), ("lg", low)):
        assert printed[f"mu_{label}_min"] == pytest.approx(mu(a), abs=1e-4)
        assert printed[f"mu_{label}_min_ghz"] == pytest.approx(ghz, abs=1e-4)
        assert printed[f"s11_{label}_peak"] == pytest.approx(a, abs=1e-4)


def test_window_needs_its_ends():
    freq = np.array([30e9, 50e9, 100e9])
    assert window(freq, freq, 30e9, 100e9)[0] == pytest.approx(freq)
    with pytest.raises(MeasurementError):
        window(freq, freq, 20e9, 100e9)


# Channel ripple

FINE = np.round(np.arange(300, 831) * 0.01, 2) * GHZ


def test_channel_edges():
    assert channel_edges(1) == pytest.approx((3.2448 * GHZ, 3.7440 * GHZ))
    assert channel_edges(9) == pytest.approx((7.7376 * GHZ, 8.2368 * GHZ))
    with pytest.raises(MeasurementError):
        channel_edges(3)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_ripple_of_a_slope(slope):
    # 1 dB/GHz, rising or falling, over 499.2 MHz and over 3.1 to 8.0 GHz
    gain = 15.0 + slope * (FINE / GHZ - 6.0)
    assert ripple(FINE, gain, *channel_edges(5)) == pytest.approx(0.4992, abs=1e-9)
    assert ripple(FINE, gain) == pytest.approx(4.9, abs=1e-9)


def test_ripple_refuses_a_coarse_grid():
    coarse = FINE[::10]
    with pytest.raises(MeasurementError, match="ripple needs"):
        ripple(coarse, np.zeros(coarse.size), *channel_edges(1))


def test_ripple_refuses_nan():
    gain = np.zeros(FINE.size)
    gain[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        ripple(FINE, gain)


# Bond wire and pad

def test_bond_wire_before_matched_device():
    # w L = 100 ohm: Z = 50 + 100j, |S11|^2 = 100^2 / (100^2 + 100^2)
    freq = 100.0 / (2 * np.pi * 1e-9)
    assert db20(behind_bond_wire(freq, 0.0, 1e-9, capacitance=0.0)) == pytest.approx(-3.0103, abs=1e-4)


def test_pad_before_matched_device():
    # w C 50 = 2: Z = 50 / (1 + 2j), |S11|^2 = 2^2 / (2^2 + 2^2)
    freq = 2.0 / (2 * np.pi * 50e-15 * 50)
    assert db20(behind_bond_wire(freq, 0.0, 0.0)) == pytest.approx(-3.0103, abs=1e-4)


def test_board_capacitor_before_matched_device():
    # w C 50 = 2 across the port: S11 = -j2 / (2 + j2), |S11|^2 = 4 / 8
    freq = 2.0 / (2 * np.pi * 1e-12 * 50)
    assert db20(behind_bond_wire(freq, 0.0, 0.0, capacitance=0.0, board=1e-12)) == pytest.approx(-3.0103, abs=1e-4)


def test_board_capacitor_sits_on_the_port_side():
    # At 5 GHz, w L = 50 ohm and w C = 10 mS on the port side turn 50 + 50j ohm
    # into 100 ohm, S11 = 1/3. On the device side the same parts give 40 + 30j
    # ohm, S11 = (-1 + 3j) / (9 + 3j), of the same size but another phase.
    omega = 2 * np.pi * 5 * GHZ
    s11 = behind_bond_wire(np.array([5 * GHZ]), np.array([0.0]), 50 / omega, 0.0, board=0.01 / omega)
    assert s11[0] == pytest.approx(1 / 3, abs=1e-12)
    swapped = behind_bond_wire(np.array([5 * GHZ]), np.array([0.0]), 50 / omega, 0.01 / omega)
    assert swapped[0] == pytest.approx((-1 + 3j) / (9 + 3j), abs=1e-12)


def test_bond_wire_and_pad_match_100_ohm():
    # At 5 GHz, w L = 50 ohm and w C = 10 mS turn 100 ohm into 50 ohm:
    # 100 / (1 + j) + 50j = 50. The pad on the port side would give -6.585 dB.
    omega = 2 * np.pi * 5 * GHZ
    s11 = behind_bond_wire(np.array([5 * GHZ]), np.array([1 / 3]), 50 / omega, 0.01 / omega)
    assert np.abs(s11) == pytest.approx(0.0, abs=1e-12)



# Group delay

BAND = 3.1 * GHZ + 20e6 * np.arange(261)


@pytest.mark.parametrize("offset", [0.0, 2.5])
def test_group_delay_of_delay_line(offset):
    # 250 ps turns S21 by 1.8 degrees a step and by 1.3 turns over the sweep
    s21 = 0.5 * np.exp(1j * (offset - 2 * np.pi * BAND * 250e-12))
    assert group_delay(BAND, s21) == pytest.approx(np.full(BAND.size, 250e-12), abs=1e-16)


def test_group_delay_of_phase_advance():
    s21 = np.exp(2j * np.pi * BAND * 250e-12)
    assert group_delay(BAND, s21) == pytest.approx(np.full(BAND.size, -250e-12), abs=1e-16)


def test_group_delay_of_shunt_capacitor():
    # 1 pF across matched ports: S21 = 1 / (1 + j w tau) with tau = C Z0 / 2 = 25 ps,
    # so the delay is tau / (1 + (w tau)^2), 13.24 ps at 6 GHz
    omega = 2 * np.pi * BAND
    tau = 25e-12
    delay = group_delay(BAND, 1 / (1 + 1j * omega * tau))
    assert delay == pytest.approx(tau / (1 + (omega * tau) ** 2), rel=1e-5)
    assert value_at(BAND, delay, 6 * GHZ) == pytest.approx(13.2397e-12, abs=1e-16)


def test_group_delay_of_ngspice_line(cases, run_ngspice, tmp_path):
    # ngspice writes 7 digits, good to about 1 fs here
    run_ngspice((cases / "delay_line_sp.cir").read_text(), tmp_path)
    freq, s = read_s2p(tmp_path / "line.s2p")
    assert db20(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert group_delay(freq, s[:, 1, 0]) == pytest.approx(np.full(freq.size, 250e-12), abs=0.01e-12)


def line(freq, delay):
    return np.exp(-2j * np.pi * freq * delay)


@pytest.mark.parametrize("freq, s21, message", [
    (BAND[:2], line(BAND[:2], 250e-12), "3 points"),
    (BAND[::-1], line(BAND[::-1], 250e-12), "increasing"),
    (BAND, np.where(BAND == BAND[100], np.nan, line(BAND, 250e-12)), "NaN"),
    (BAND, np.where(BAND == BAND[100], 0.0, line(BAND, 250e-12)), "vanishes"),
    (BAND[::75], line(BAND[::75], 250e-12), "unwrap"),
])
def test_group_delay_refuses(freq, s21, message):
    # The last sweep steps 1.5 GHz, which turns the 250 ps line by 135 degrees
    with pytest.raises(MeasurementError, match=message):
        group_delay(freq, s21)


def test_same_grid():
    same_grid(BAND, BAND + 10.0)
    with pytest.raises(MeasurementError, match="grid"):
        same_grid(BAND, BAND[:-1])
    with pytest.raises(MeasurementError, match="grid"):
        same_grid(BAND, BAND + 20e6)


# Channel views of two delay lines. The high-gain file has 15 dB + 1 dB/GHz and
# 250 ps + 10 ps/GHz from 6 GHz, the low-gain file 5 dB and 400 ps - 20 ps/GHz.
# |S22| runs from 0.1 up by 0.04/GHz and from 0.3 down by 0.04/GHz from 3.1 GHz,
# |S12| from 0.02 down by 0.002/GHz and from 0.005 up by 0.001/GHz.

CENTRES_GHZ = {2: 3.9936, 5: 6.4896, 9: 7.9872}
LINES = {
    "hg": {"gain": lambda ghz: 15 + (ghz - 6), "delay": lambda ghz: 250 + 10 * (ghz - 6),
           "delay_var": 4.992, "band_min": 221.0, "band_max": 270.0,
           "s22_max": db20(0.1 + 0.04 * 4.9), "s12_max": db20(0.02),
           "s22_at": lambda ghz: 0.1 + 0.04 * (ghz - 3.1), "s22_edge": "high",
           "s12_at": lambda ghz: 0.02 - 0.002 * (ghz - 3.1), "s12_edge": "low"},
    "lg": {"gain": lambda ghz: 5.0, "delay": lambda ghz: 400 - 20 * (ghz - 6),
           "delay_var": 9.984, "band_min": 360.0, "band_max": 458.0,
           "s22_max": db20(0.3), "s12_max": db20(0.005 + 0.001 * 4.9),
           "s22_at": lambda ghz: 0.3 - 0.04 * (ghz - 3.1), "s22_edge": "low",
           "s12_at": lambda ghz: 0.005 + 0.001 * (ghz - 3.1), "s12_edge": "high"},
}


@pytest.mark.parametrize("high, low", [("hg", "lg"), ("lg", "hg")])
def test_sp_command_channel_views(cases, run_module, figures, tmp_path, high, low):
    for name in ("hg.s2p", "lg.s2p"):
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)
    shutil.copy(cases / "delay_lines" / f"{high}_fine.s2p", tmp_path / "hg_fine.s2p")
    shutil.copy(cases / "delay_lines" / f"{low}_fine.s2p", tmp_path / "lg_fine.s2p")

    result = run_module("lna.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)

    # The step runs at 1 dB/GHz, up in one order and down in the other
    files = {"hg": LINES[high], "lg": LINES[low]}
    for number, ghz in CENTRES_GHZ.items():
        for label, line_file in files.items():
            assert printed[f"s21_{label}_ch{number}_db"] == pytest.approx(line_file["gain"](ghz), abs=1e-4)
            assert printed[f"gd_{label}_ch{number}_ps"] == pytest.approx(line_file["delay"](ghz), abs=1e-4)
            assert printed[f"gd_{label}_ch{number}_var_ps"] == pytest.approx(line_file["delay_var"], abs=1e-4)
        step = files["hg"]["gain"](ghz) - files["lg"]["gain"](ghz)
        assert printed[f"step_ch{number}_db"] == pytest.approx(step, abs=1e-4)
        assert printed[f"step_ch{number}_spread_db"] == pytest.approx(0.4992, abs=1e-4)
        delay_step = files["lg"]["delay"](ghz) - files["hg"]["delay"](ghz)
        assert printed[f"gd_step_ch{number}_ps"] == pytest.approx(delay_step, abs=1e-4)

        # |S22| and |S12| are linear in frequency, so each worst sits at a channel edge
        low, high = ghz - 0.2496, ghz + 0.2496
        for label, line_file in files.items():
            assert printed[f"s11_{label}_ch{number}_max_db"] == pytest.approx(-20.0, abs=1e-4)
            for name in ("s22", "s12"):
                edge = line_file[f"{name}_edge"]
                value = db20(line_file[f"{name}_at"](low if edge == "low" else high))
                assert printed[f"{name}_{label}_ch{number}_max_db"] == pytest.approx(value, abs=1e-4), name

    for label, line_file in files.items():
        assert printed[f"gd_{label}_band_min_ps"] == pytest.approx(line_file["band_min"], abs=1e-4)
        assert printed[f"gd_{label}_band_max_ps"] == pytest.approx(line_file["band_max"], abs=1e-4)
        assert printed[f"s22_{label}_max_db"] == pytest.approx(line_file["s22_max"], abs=1e-4)
        assert printed[f"s12_{label}_max_db"] == pytest.approx(line_file["s12_max"], abs=1e-4)


def test_sp_command_channel_views_known_numbers(cases, run_module, figures, tmp_path):
    for name in ("hg.s2p", "lg.s2p"):
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)
    for name in ("hg_fine.s2p", "lg_fine.s2p"):
        shutil.copy(cases / "delay_lines" / name, tmp_path / name)

    result = run_module("lna.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    printed, _ = figures(result.stdout)

    # Channel 5 at 6.4896 GHz: 15.4896 against 5 dB, and 254.896 against 390.208 ps
    assert printed["step_ch5_db"] == pytest.approx(10.4896, abs=1e-4)
    assert printed["gd_hg_ch5_ps"] == pytest.approx(254.896, abs=1e-4)
    assert printed["gd_lg_ch5_ps"] == pytest.approx(390.208, abs=1e-4)
    assert printed["gd_step_ch5_ps"] == pytest.approx(135.312, abs=1e-4)
    assert printed["s22_hg_max_db"] == pytest.approx(-10.5742, abs=1e-4)
    assert printed["s12_lg_max_db"] == pytest.approx(-40.0873, abs=1e-4)


def test_sp_command_needs_one_grid_for_both_ranges(cases, run_module, tmp_path):
    for name in SP_FILES:
        shutil.copy(cases / "two_port_gain" / name, tmp_path / name)

    # The low-gain fine sweep at 20 MHz and the high-gain one at 10 MHz
    shutil.copy(cases / "delay_lines" / "lg_fine.s2p", tmp_path / "lg_fine.s2p")

    result = run_module("lna.sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "share one frequency grid" in result.stderr
