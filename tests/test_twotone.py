import math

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


def test_netlist_reading():
    top = "xls1 RFIN VSS VSS lna_coil l=5.6n\nxld1 VDD X VSS lna_coil l=7.4n\n"
    with pytest.raises(MeasurementError):
        model.coil_values(top, 27.0)
    top += ("xlg2 XC G2 VSS lna_coil l=4.7n\nxls2 S2 VSS VSS lna_coil l=0.13n\n"
            "xld2 VDD Y VSS lna_coil l=3.6n\n")
    coils = model.coil_values(top, 85.0)
    inductance, resistance = coils["s1"]
    assert inductance == pytest.approx(5.6e-9)
    assert resistance == pytest.approx(2 * math.pi * 6e9 * 5.6e-9 / 10 * (1 + 3.8e-3 * 58))
    assert model.si_value("36.5u") == pytest.approx(36.5e-6)
    with pytest.raises(MeasurementError):
        model.si_value("12 ohm")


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
