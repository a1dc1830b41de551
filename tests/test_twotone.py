import math
from pathlib import Path

import numpy as np
import pytest

from lna import model, twotone
from lna.rf import MeasurementError

FIRST = 5.995e9
SECOND = 6.005e9
WINDOW = 200e-9
STEP = 1e-12


def cubic_output(a1, a3, amplitude, first=FIRST, second=SECOND, seed=1):
    """Two tones through y = a1 x + a3 x^3, sampled on a jittered grid as ngspice does."""
    rng = np.random.default_rng(seed)
    steps = STEP * (0.6 + 0.4 * rng.random(int(1.3 * WINDOW / STEP)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= WINDOW * 1.05]
    x = amplitude * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time + 0.3))
    return time, a1 * x + a3 * x ** 3


def ip3_of(time, output, amplitude, first=FIRST, second=SECOND):
    intermods = twotone.products(first, second)
    amplitudes = twotone.tone_amplitudes(time, output, [first, second, *intermods], 0.0, WINDOW, STEP)
    return twotone.input_ip3_dbm(twotone.dbm(amplitude), amplitudes[:2], amplitudes[2:])


def test_known_cubic():
    a1, a3 = 2.0, -8.0
    amplitude = 0.005
    expected = twotone.dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    time, output = cubic_output(a1, a3, amplitude)
    assert ip3_of(time, output, amplitude) == pytest.approx(expected, abs=0.05)

    # a cubic twice as strong lowers the IIP3 by 3 dB
    time, output = cubic_output(a1, 2 * a3, amplitude)
    assert ip3_of(time, output, amplitude) == pytest.approx(expected - 3.01, abs=0.05)


def test_swapped_tones():
    a1, a3 = 2.0, -8.0
    amplitude = 0.005
    time, output = cubic_output(a1, a3, amplitude)
    assert twotone.products(SECOND, FIRST) == twotone.products(FIRST, SECOND)
    assert ip3_of(time, output, amplitude, SECOND, FIRST) == pytest.approx(
        ip3_of(time, output, amplitude), abs=1e-9)


def test_stronger_product_in_either_order():
    fundamentals = [0.1, 0.1]
    low = twotone.input_ip3_dbm(-30.0, fundamentals, [1e-4, 3e-4])
    high = twotone.input_ip3_dbm(-30.0, fundamentals, [3e-4, 1e-4])
    assert low == pytest.approx(high)
    assert low == pytest.approx(-30.0 + 20 * math.log10(0.1 / 3e-4) / 2)


def test_tone_amplitude_and_slope():
    time = np.linspace(0, WINDOW, 200001)
    signal = 0.3 * np.sin(2 * np.pi * FIRST * time) + 0.1 * np.cos(2 * np.pi * SECOND * time)
    amplitudes = twotone.tone_amplitudes(time, signal, [FIRST, SECOND, 5.985e9], 0.0, WINDOW, STEP)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[2] < 1e-5
    assert twotone.im3_slope([-40.0, -30.0], [-100.0, -70.0]) == pytest.approx(3.0)
    assert twotone.dbm(1.0) == pytest.approx(10.0)
    assert twotone.available_dbm(0.02) == pytest.approx(-30.0, abs=0.01)
    assert model.emf_amplitude(-30.0) == pytest.approx(0.02, rel=1e-3)


def test_bad_windows_fail():
    time = np.linspace(0, WINDOW, 1001)
    signal = np.sin(2 * np.pi * FIRST * time)
    with pytest.raises(MeasurementError):
        twotone.tone_amplitudes(time, signal, [FIRST], 0.0, 2 * WINDOW, STEP)
    with pytest.raises(MeasurementError):
        twotone.tone_amplitudes(time, signal, [6.0012e9], 0.0, WINDOW, STEP)
    signal[10] = np.nan
    with pytest.raises(MeasurementError):
        twotone.tone_amplitudes(time, signal, [FIRST], 0.0, WINDOW, STEP)
    with pytest.raises(MeasurementError):
        twotone.products(FIRST, FIRST)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        twotone.read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1.0\n1e-12 not-a-number\n")
    with pytest.raises(MeasurementError):
        twotone.read_waveform(garbled)
    one_column = tmp_path / "one_column.txt"
    one_column.write_text("0.0\n1e-12\n")
    with pytest.raises(MeasurementError):
        twotone.read_waveform(one_column)


def test_cubic_fit_of_a_sweep(tmp_path):
    centre = 0.4
    control = np.linspace(-model.SWEEP_HALF_V, model.SWEEP_HALF_V, model.SWEEP_POINTS)
    current = 1e-3 + 0.03 * control + 0.1 * control ** 2 - 0.05 * control ** 3
    sweep = tmp_path / "sweep.txt"
    np.savetxt(sweep, np.column_stack([centre + control, current]))
    assert model.cubic_fit(sweep, centre, 1.0) == pytest.approx((0.03, 0.1, -0.05), rel=1e-6)

    # a sweep of the source voltage turns the sign of odd terms
    assert model.cubic_fit(sweep, centre, -1.0) == pytest.approx((-0.03, 0.1, 0.05), rel=1e-6)

    np.savetxt(sweep, np.column_stack([centre + control[:-5], current[:-5]]))
    with pytest.raises(MeasurementError):
        model.cubic_fit(sweep, centre, 1.0)


# Netlist reading

CASES = Path(__file__).resolve().parent / "cases"
TOP = (CASES / "model_top.spice").read_text()
CORE = (CASES / "model_core.spice").read_text()


def test_si_value():
    assert model.si_value("36.5u") == pytest.approx(36.5e-6)
    assert model.si_value("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        model.si_value("12 ohm")


def test_coil_lines():
    coils = model.coil_lines(TOP)
    assert coils["s1"] == ("s1", "vss", {"scale": "1"})
    assert coils["g2"] == ("xc", "g2", {"scale": "3"})
    assert coils["s2"] == ("s2", "vss", {"scale": "0.5"})
    assert sorted(coils) == ["d1", "d2", "g2", "s1", "s2"]


@pytest.mark.parametrize("old, new", [
    ("xls2 S2 VSS VSS lna_coil scale = 0.5\n", ""),
    ("scale=2", "scale=2x"),
    ("scale=4", "scale=4 scale=5"),
    ("xls1 S1 VSS VSS lna_coil", "xls1 S1 VSS VSS lna_spiral"),
    ("xls1 S1 VSS VSS", "xls1 S1 VSS"),
    ("xld1 VDD X VSS", "xld1 VDD X2 VSS"),
    ("* CS load\n", "xls1 S1 VSS VSS lna_coil scale=1\n"),
])
def test_bad_coil_lines_fail(old, new):
    assert old in TOP
    with pytest.raises(MeasurementError):
        model.coil_lines(TOP.replace(old, new))


def test_coil_values(tmp_path):
    ladders, substrate = model.coil_values(tmp_path, CASES / "model_header_85c.spice", TOP,
                                           CASES / "model_coils.lib")
    hot = 1 + 4e-3 * (85 - 27)
    for key, scale in (("s1", 1), ("d1", 2), ("g2", 3), ("s2", 0.5), ("d2", 4)):
        assert 1e9 * ladders[key]["l"] == pytest.approx(3 * scale, rel=1e-4)
        assert ladders[key]["r"] == pytest.approx(2 * hot * scale, rel=1e-4)
        assert ladders[key]["lskin1"] + ladders[key]["lskin2"] == pytest.approx(0.0, abs=1e-15)

    # plus ends at 20 fF, minus ends at 30 fF, summed by node
    expected = {"s1": 20, "vss": 45, "vdd": 120, "x": 60, "xc": 60, "g2": 90, "s2": 10, "y": 120}
    assert substrate.keys() == expected.keys()
    for node, capacitance in expected.items():
        assert 1e15 * substrate[node] == pytest.approx(capacitance, rel=1e-4), node


def test_coil_model_of_the_project(tmp_path):
    ladders, substrate = model.coil_values(tmp_path, CASES / "model_header_27c.spice", model.TOP.read_text())

    # The coil model is the same ladder, with corners at 3 and 12 GHz and Q = 10 at 6 GHz and 27 C.
    for ladder in ladders.values():
        assert ladder["fskin1"] == pytest.approx(3e9, rel=1e-3)
        assert ladder["fskin2"] == pytest.approx(12e9, rel=1e-3)
        assert ladder["lskin2"] == pytest.approx(ladder["lskin1"] / 2, rel=1e-3)
        impedance = model.ladder_impedance([6e9], ladder)[0]
        assert 0.1e-9 < impedance.imag / (2 * math.pi * 6e9) < 20e-9
        assert impedance.real == pytest.approx(impedance.imag / 10, rel=1e-4)
    assert 1e15 * substrate["xc"] == pytest.approx(1e15 * substrate["g2"], rel=1e-4)
    assert 1e-15 < substrate["g2"] < 100e-15


def test_coil_simulation_failure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.coil_values(tmp_path, CASES / "model_header_27c.spice", TOP, tmp_path / "absent.lib")
    with pytest.raises(MeasurementError):
        model.coil_values(tmp_path, CASES / "model_header_27c.spice", TOP.replace("scale=3", "scale=0"),
                          CASES / "model_coils.lib")


def test_core_parts():
    wires, capacitors, protection = model.core_parts(CORE)
    assert {node: 1e15 * value for node, value in wires.items()} == pytest.approx(
        {"rfin": 25, "x": 25, "rfout": 15})
    assert capacitors["cblock"] == [
        ("xcblock1", ["rfin", "s1"], {"w": "50u", "l": "40u"}),
        ("xcblock2", ["s1", "rfin"], {"w": "20u", "l": "20u"}),
    ]
    assert capacitors["cout"] == [("xcout", ["outi", "rfout"], {"w": "36.5u", "l": "36.5u"})]
    assert sorted(capacitors) == ["cblock", "cbyp_casc", "cc", "cdec", "cout"]
    assert [(unit, subcircuit) for unit, _, subcircuit, _ in protection] == [
        ("xesd_vdd", "diodevdd_2kv"), ("xesd_vss", "diodevss_2kv")]


@pytest.mark.parametrize("old, new", [
    ("xcout OUTI RFOUT cap_cmim\n+ w=36.5u l=36.5u\n", ""),
    ("xcc X XC cap_cmim w=25u l=25u", "xcc X XC cap_cmim w=25u"),
    ("w=50u", "w=5o0u"),
    ("xcblock2 S1 RFIN", "xcblock2 S1 VSS"),
    ("xcblock2", "xcblock1"),
    ("xcc X XC cap_cmim", "xcc X XC cap_rfcmim"),
    ("xesd_vss VDD RFIN VSS", "xesd_vss VDD S1 VSS"),
    ("cw_x X VSS 25f", "cw_x X VSS 25 f"),
    ("cw_x X VSS 25f", "cw_x X VSS"),
])
def test_bad_core_parts_fail(old, new):
    assert old in CORE
    with pytest.raises(MeasurementError):
        model.core_parts(CORE.replace(old, new))


def test_capacitor_units_and_protection(tmp_path):
    _, capacitors, protection = model.core_parts(CORE)
    blocks = model.Blocks()
    model.capacitor_copies(blocks, capacitors)
    model.protection_copy(blocks, protection, 0.0, 1.2)
    values = model.part_values(tmp_path, "parts", CASES / "model_header_27c.spice",
                               CASES / "model_parts.lib", blocks)

    # 2000 and 400 um2 at 1.5 fF/um2, the second unit turned round
    series, plate_rfin, plate_s1 = (1e15 * value for value in model.pi_network(values, "cblock"))
    assert series == pytest.approx(3600, rel=1e-3)
    assert plate_rfin == pytest.approx(300 + 12, rel=1e-3)
    assert plate_s1 == pytest.approx(60 + 60, rel=1e-3)

    series, plate_outi, plate_rfout = (1e15 * value for value in model.pi_network(values, "cout"))
    assert series == pytest.approx(1.5 * 36.5 ** 2, rel=1e-3)
    assert plate_outi == pytest.approx(5 * plate_rfout, rel=1e-3)

    assert 1e15 * model.protection_capacitance(values, protection) == pytest.approx(60, rel=1e-3)
    assert model.protection_capacitance(values, []) == 0.0


def test_missing_echo_fails():
    assert model.echoed("gain = 1.5\n", ["gain"]) == {"gain": 1.5}
    with pytest.raises(MeasurementError):
        model.echoed("gain = 1.5\n", ["gain", "phase"])
    with pytest.raises(MeasurementError):
        model.echoed("gain = nan\n", ["gain"])


def test_failed_simulation_fails(tmp_path):
    from lna.spice import run_ngspice

    assert "answer = 2" in run_ngspice(tmp_path, "good", "good deck\nr1 a 0 1k\nv1 a 0 1\n"
                                       ".control\nop\nlet answer = 2\necho \"answer = $&answer\"\n"
                                       ".endc\n.end\n")
    with pytest.raises(MeasurementError):
        run_ngspice(tmp_path, "broken", "broken deck\n.include missing.lib\nr1 a 0 1k\n.end\n")
