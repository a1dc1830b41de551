import math
import subprocess

import numpy as np
import pytest

from lna import model
from lna.readers import read_s2p
from lna.rf import MeasurementError

from conftest import CASES, REPOSITORY

FREQUENCIES = model.FIT_FREQUENCIES
OMEGA = 2 * np.pi * FREQUENCIES


# Band errors

def test_band_error_in_db():
    reference = np.array([1.0, 2.0, 0.5j, -1.0])
    model_values = reference * 10 ** (np.array([0.5, -1.5, 1.0, 0.0]) / 20)
    assert model.band_error_db(reference, model_values) == pytest.approx(1.5)

    # the worst is found wherever it sits, and the two sides may swap
    assert model.band_error_db(reference[::-1], model_values[::-1]) == pytest.approx(1.5)
    assert model.band_error_db(model_values, reference) == pytest.approx(1.5)
    larger = reference * 10 ** (np.array([-1.5, 0.5, 1.0, 0.0]) / 20)
    assert model.band_error_db(reference, larger) == pytest.approx(1.5)

    # a magnitude ratio of 2 is 6.02 dB, not 3.01
    assert model.band_error_db([1.0], [2.0]) == pytest.approx(6.0206, abs=1e-4)


def test_phase_error_wraps_round_180_degrees():
    reference = np.exp(1j * np.radians([179.0, 0.0]))
    shifted = np.exp(1j * np.radians([-179.0, 1.0]))
    assert model.phase_error_deg(reference, shifted) == pytest.approx(2.0)
    assert model.phase_error_deg(shifted, reference) == pytest.approx(2.0)

    # unequal errors of either sign, in both orders
    errors = np.array([10.0, -30.0])
    base = np.exp(1j * np.radians([170.0, -170.0]))
    assert model.phase_error_deg(base, base * np.exp(1j * np.radians(errors))) == pytest.approx(30.0)
    assert model.phase_error_deg(base, base * np.exp(1j * np.radians(errors[::-1]))) == pytest.approx(30.0)
    assert model.band_error_db(base, base * np.exp(1j * np.radians(errors))) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("reference, other", [
    ([1.0, 1.0], [1.0]),
    ([], []),
    ([1.0, np.nan], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, np.inf]),
    ([1.0, 0.0], [1.0, 1.0]),
    ([[1.0]], [[1.0]]),
])
def test_garbled_responses_fail(reference, other):
    with pytest.raises(MeasurementError):
        model.band_error_db(reference, other)
    with pytest.raises(MeasurementError):
        model.phase_error_deg(reference, other)


def test_band_figures_take_the_worse_range():
    response = np.full(model.COMPARE_POINTS, 0.5 + 0.5j)
    transistors = {f"{name}_{label}": response for name in ("s11", "s21") for label in ("hg", "lg")}
    model_values = dict(transistors)
    model_values["s21_hg"] = response * 10 ** (0.3 / 20)
    model_values["s21_lg"] = response * 10 ** (-0.8 / 20) * np.exp(1j * np.radians(4.0))
    model_values["s11_hg"] = response * 10 ** (2.0 / 20)
    figures = dict(line.split(" = ") for line in model.band_figures(transistors, model_values))
    assert float(figures["s21_band_error_db"]) == pytest.approx(0.8, abs=1e-4)
    assert float(figures["s21_band_error_hg_db"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["s21_band_error_lg_db"]) == pytest.approx(0.8, abs=1e-4)
    assert float(figures["s11_band_error_db"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["s11_band_error_lg_db"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["s21_phase_error_deg"]) == pytest.approx(4.0, abs=1e-4)


def test_noise_figure_errors_are_model_minus_transistors():
    transistors = {"3g1": 3.0, "6g": 2.5, "8g": 3.5}
    model_values = {"3g1": 2.6, "6g": 2.7, "8g": 3.5}
    figures = dict(line.split(" = ") for line in model.noise_figures(transistors, model_values))
    assert float(figures["nf_error_3g1_db"]) == pytest.approx(-0.4)
    assert float(figures["nf_error_6g_db"]) == pytest.approx(0.2)
    assert float(figures["nf_transistor_8g_db"]) == pytest.approx(3.5)


# Tables that the decks write

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                       for row in rows) + "\n")


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    rows = [[frequency, 1e-3 * index, -2e-3, 5.0] for index, frequency in enumerate(FREQUENCIES)]
    write_table(path, ["frequency", "y_re", "y_im", "level"], rows)
    values = model.read_table(path, ["y_re", "y_im", "level"])
    assert values["y"][3] == pytest.approx(3e-3 - 2e-3j)
    assert values["level"] == pytest.approx(np.full(FREQUENCIES.size, 5.0))


@pytest.mark.parametrize("damage", ["missing", "no column", "no imaginary", "text", "short", "grid", "nan"])
def test_garbled_table_fails(tmp_path, damage):
    path = tmp_path / "table.txt"
    header = ["frequency", "y_re", "y_im"]
    rows = [[frequency, 1.0, 2.0] for frequency in FREQUENCIES]
    names = ["y_re", "y_im"]
    if damage == "no column":
        names = ["z_re", "z_im"]
    elif damage == "no imaginary":
        header = ["frequency", "y_re", "x"]
    elif damage == "short":
        rows = rows[:-1]
    elif damage == "grid":
        rows[4][0] += 1e6
    elif damage == "nan":
        rows[2][1] = float("nan")
    if damage != "missing":
        write_table(path, header, rows)
    if damage == "text":
        path.write_text(path.read_text().replace("2.000000000e+00", "2.0x", 1))
    with pytest.raises(MeasurementError):
        model.read_table(path, names)


# Fits over the band

LADDER = {"r": 3.0, "l": 4e-9, "lskin1": 0.6e-9, "fskin1": 2.5e9, "lskin2": 0.25e-9, "fskin2": 15e9}


def test_ladder_fit_recovers_a_known_ladder():
    fitted = model.fit_ladder(FREQUENCIES, model.ladder_impedance(FREQUENCIES, LADDER))
    for key, value in LADDER.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3), key

    # a plain series coil has no rung
    plain = model.fit_ladder(FREQUENCIES, 2.0 + 1j * OMEGA * 3e-9)
    assert plain["r"] == pytest.approx(2.0, rel=1e-6)
    assert plain["l"] == pytest.approx(3e-9, rel=1e-6)
    assert plain["lskin1"] == pytest.approx(0.0, abs=1e-15)
    assert plain["lskin2"] == pytest.approx(0.0, abs=1e-15)


def test_ladder_fit_refuses_a_capacitor():
    with pytest.raises(MeasurementError):
        model.fit_ladder(FREQUENCIES, 1.0 + 1 / (1j * OMEGA * 1e-12))


def test_series_rc_fit():
    admittance = 1j * OMEGA * 8e-15 + 1 / (45.0 + 1 / (1j * OMEGA * 70e-15))
    resistance, capacitance, shunt = model.series_rc_fit(admittance)
    assert resistance == pytest.approx(45.0, rel=1e-4)
    assert capacitance == pytest.approx(70e-15, rel=1e-4)
    assert shunt == pytest.approx(8e-15, rel=1e-3)


def test_common_gate_fit():
    gm, cm, gds, cds, cs, cd = 38e-3, -55e-15, 1.2e-3, 25e-15, 136e-15, 67e-15
    values = {
        "cg_ss": gm + 1j * OMEGA * cm + gds + 1j * OMEGA * (cds + cs),
        "cg_sd": -gds - 1j * OMEGA * cds,
        "cg_ds": -gm - 1j * OMEGA * cm - gds - 1j * OMEGA * cds,
        "cg_dd": gds + 1j * OMEGA * (cds + cd),
    }
    fitted = model.block_fit(values, "cg", model.CG_ENTRIES)
    expected = {"gm": gm, "cm": cm, "gds": gds, "cds": cds, "cs": cs, "cd": cd}
    for key, value in expected.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6), key


def cs_admittances(elements, r_gb):
    """Admittances of the model's CS at gate, Y and source, with the inner gate solved out."""
    result = {}
    for index, omega in enumerate(OMEGA):
        s = 1j * omega
        matrix = np.zeros((4, 4), dtype=complex)

        def branch(a, b, admittance):
            matrix[a, a] += admittance
            if b is not None:
                matrix[b, b] += admittance
                matrix[a, b] -= admittance
                matrix[b, a] -= admittance

        branch(0, None, 1 / r_gb)
        branch(0, 3, 1 / elements["rg_cs"])
        branch(3, 2, s * elements["cgs_cs"])
        branch(3, 1, s * elements["cgy_cs"])
        branch(3, None, s * elements["cgb_cs"])
        branch(1, None, 1 / elements["r_d2"] + s * elements["c_y_block"])
        branch(2, None, s * elements["c_s2_block"])
        channel = elements["gm_cs"] + s * elements["cm_cs"]
        delay = 1 / (1 + s * elements["tau_cs"])
        matrix[1, 3] += channel * delay
        matrix[1, 2] -= (channel + elements["gmb_cs"]) * delay
        matrix[2, 3] -= channel
        matrix[2, 2] += channel + elements["gmb_cs"]
        outer = matrix[:3, :3] - np.outer(matrix[:3, 3], matrix[3, :3]) / matrix[3, 3]
        for row, port in enumerate("gys"):
            for column, excited in enumerate("gys"):
                result.setdefault(f"{port}{excited}", np.zeros(OMEGA.size, dtype=complex))[index] = outer[row, column]
    return result


def test_common_source_fit_without_feedback():
    # With no source feedback the closed forms are exact.
    elements = {"rg_cs": 12.0, "cgs_cs": 100e-15, "cgy_cs": 0.0, "cgb_cs": 45e-15, "gm_cs": 25e-3,
                "cm_cs": -10e-15, "gmb_cs": 0.0, "tau_cs": 6e-12, "r_d2": 190.0, "c_y_block": 77e-15,
                "c_s2_block": 30e-15}
    fitted = model.cs_fit(cs_admittances(elements, 40e3), OMEGA, 40e3)
    for key, value in elements.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3, abs=1e-12 if key.startswith("gm") else 1e-18), key


def test_common_source_fit_with_body_effect():
    elements = {"rg_cs": 11.0, "cgs_cs": 100e-15, "cgy_cs": 1.6e-15, "cgb_cs": 45e-15, "gm_cs": 25e-3,
                "cm_cs": -10e-15, "gmb_cs": 5e-3, "tau_cs": 5e-12, "r_d2": 188.0, "c_y_block": 77e-15,
                "c_s2_block": 20e-15}
    fitted = model.cs_fit(cs_admittances(elements, 40e3), OMEGA, 40e3)
    for key in ("rg_cs", "cgs_cs", "gm_cs", "gmb_cs", "tau_cs", "r_d2"):
        assert fitted[key] == pytest.approx(elements[key], rel=0.05), key


# Noise

def test_noise_current_and_temperature(tmp_path):
    path = tmp_path / "noise.txt"
    write_table(path, ["frequency", "onoise_spectrum"], [[frequency, 2e-10] for frequency in FREQUENCIES])
    assert model.noise_current(path, np.zeros(FREQUENCIES.size)) == pytest.approx(np.full(FREQUENCIES.size, 4e-20))

    # the stage's own output conductance shunts the probe
    assert model.noise_current(path, np.ones(FREQUENCIES.size)) == pytest.approx(np.full(FREQUENCIES.size, 16e-20))

    header = tmp_path / "header.spice"
    header.write_text("* hot\n.temp 85\n.param vdd=1.08\n")
    assert model.header_temperature(header) == pytest.approx(358.15)
    header.write_text("* no temperature\n.param vdd=1.08\n")
    with pytest.raises(MeasurementError):
        model.header_temperature(header)
    with pytest.raises(MeasurementError):
        model.noise_current(tmp_path / "absent.txt", np.zeros(FREQUENCIES.size))


def test_noise_points_need_the_whole_band(tmp_path):
    path = tmp_path / "noise.txt"
    frequencies = model.COMPARE_FREQUENCIES
    write_table(path, ["frequency", "inoise_spectrum"], [[frequency, 1e-9] for frequency in frequencies])
    figures = model.band_noise_figure(path)
    expected = 10 * math.log10(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50))
    assert figures == pytest.approx({"3g1": expected, "6g": expected, "8g": expected})
    write_table(path, ["frequency", "inoise_spectrum"], [[frequency, 1e-9] for frequency in frequencies[:-3]])
    with pytest.raises(MeasurementError):
        model.band_noise_figure(path)


# The model as a view

EXAMPLE = REPOSITORY / "models" / "lna_model_example.sp"

# S21 of the model bench's own sweep with these parameters (tt, high gain), in dB
EXAMPLE_S21_DB = {3.1e9: 19.5241, 6.0e9: 17.3435, 8.0e9: 16.5641}


def test_example_deck(tmp_path):
    assert model.OSDI.is_file(), "run make model first"
    deck = EXAMPLE.read_text()
    assert ".include build/views/lna_model_hg_tt.inc" in deck and "pre_osdi build/lna.osdi" in deck
    deck = deck.replace("build/views/lna_model_hg_tt.inc", str(CASES / "model_hg_tt.inc"))
    deck = deck.replace("pre_osdi build/lna.osdi", f"pre_osdi {model.OSDI}")
    (tmp_path / "example.sp").write_text(deck)
    (tmp_path / "build").mkdir()
    result = subprocess.run(["ngspice", "-b", "example.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequencies, s = read_s2p(tmp_path / "build" / "lna_model_example.s2p")
    assert frequencies[0] == pytest.approx(3.1e9) and frequencies[-1] == pytest.approx(8.0e9)
    for frequency, level in EXAMPLE_S21_DB.items():
        index = int(np.argmin(np.abs(frequencies - frequency)))
        assert 20 * np.log10(abs(s[index, 1, 0])) == pytest.approx(level, abs=0.01), frequency


def test_example_deck_without_parameters_fails(tmp_path):
    deck = EXAMPLE.read_text().replace("build/views/lna_model_hg_tt.inc", str(tmp_path / "absent.inc"))
    deck = deck.replace("pre_osdi build/lna.osdi", f"pre_osdi {model.OSDI}")
    (tmp_path / "example.sp").write_text(deck)
    (tmp_path / "build").mkdir()
    result = subprocess.run(["ngspice", "-b", "example.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0 or not (tmp_path / "build" / "lna_model_example.s2p").exists()
