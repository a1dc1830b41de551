import re
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "models" / "coils.lib"

GHZ = 1e9
INDUCTANCE = 5.6e-9
SHEET_OHMS = 0.011
TEMPERATURE_COEFFICIENT = 3.8e-3
FIGURE = re.compile(r"^(\w+) = (.*)$")


# Coil geometry

def spiral(inductance, turns, width, space):
    """Trace length and outer side of a square spiral from the modified Wheeler formula."""
    wheeler = 2.34 * 4e-7 * np.pi * turns ** 2
    ring = turns * width + (turns - 1) * space

    # L = wheeler * d / (1 + 2.75 * ring / d) for the mean side d
    mean_side = max(np.roots([wheeler, -inductance, -2.75 * ring * inductance]).real)
    return 4 * turns * mean_side, mean_side + ring


# ngspice runs

def measure(run_ngspice, folder, name, instance="", header="", temperature=27, frequencies=()):
    """DC resistance and port admittances of a coil driven at plus, with minus and sub at ground."""
    steps = []
    for index, frequency in enumerate(frequencies):
        steps.append(f"""ac lin 1 {frequency:g} {frequency:g}
let y = -i(vdrive)
let y_real = real(y)
let y_imag = imag(y)
echo "y_real_{index} = $&y_real" >> {name}.txt
echo "y_imag_{index} = $&y_imag" >> {name}.txt""")
    deck = f"""{name}
.include {MODEL}
{header}
x1 plus 0 0 lna_coil l={INDUCTANCE:g} {instance}
vdrive plus 0 dc 1 ac 1
.control
set num_threads=1
option temp={temperature}
op
let rdc = -1/i(vdrive)
echo "rdc = $&rdc" > {name}.txt
{chr(10).join(steps)}
.endc
.end
"""
    run_ngspice(deck, folder, name=f"{name}.cir")
    figures = read_figures(Path(folder) / f"{name}.txt")

    expected = ["rdc"] + [f"y_{part}_{index}" for index in range(len(frequencies)) for part in ("real", "imag")]
    assert sorted(figures) == sorted(expected), f"{name}: printed {sorted(figures)}"
    admittances = [complex(figures[f"y_real_{index}"], figures[f"y_imag_{index}"])
                   for index in range(len(frequencies))]
    return figures["rdc"], np.array(admittances)


def read_figures(path):
    assert path.is_file(), f"{path.name}: ngspice wrote no figures"
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        assert match, f"{path.name}: stray line '{line}'"
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{path.name}: {name} is '{value}', not a number")
        assert np.isfinite(figures[name]), f"{path.name}: {name} is {value}"
    return figures


def coil_impedance(admittance, frequency):
    """Port impedance without the 5 fF/nH substrate capacitance at the driven end."""
    substrate = 5e-15 * INDUCTANCE / 1e-9
    return 1 / (admittance - 2j * np.pi * frequency * substrate)


# DC resistance

def test_dc_resistance_of_nominal_coil(run_ngspice, tmp_path):
    length, outer_side = spiral(INDUCTANCE, 3.5, 8e-6, 2e-6)
    assert length == pytest.approx(3.08e-3, rel=5e-3)
    assert outer_side == pytest.approx(253e-6, rel=5e-3)

    rdc, _ = measure(run_ngspice, tmp_path, "nominal")
    assert rdc == pytest.approx(4.23, rel=1e-2)
    assert rdc == pytest.approx(SHEET_OHMS * length / 8e-6, rel=1e-3)


@pytest.mark.parametrize("turns, width, space", [
    (3.5, 4e-6, 2e-6),
    (3.5, 16e-6, 2e-6),
    (2.5, 8e-6, 2e-6),
    (3.5, 8e-6, 5e-6),
])
def test_dc_resistance_follows_geometry(run_ngspice, tmp_path, turns, width, space):
    length, _ = spiral(INDUCTANCE, turns, width, space)
    rdc, _ = measure(run_ngspice, tmp_path, "geometry", f"turns={turns:g} width={width:g} space={space:g}")
    assert rdc == pytest.approx(SHEET_OHMS * length / width, rel=1e-2)


# Quality factor and inductance

@pytest.mark.parametrize("frequency, quality, tolerance", [
    (3.1 * GHZ, 8.6, 1e-2),
    (6.0 * GHZ, 10.0, 1e-3),
    (8.0 * GHZ, 11.0, 1e-2),
])
def test_quality_factor(run_ngspice, tmp_path, frequency, quality, tolerance):
    _, admittance = measure(run_ngspice, tmp_path, "quality", frequencies=[frequency])
    impedance = coil_impedance(admittance[0], frequency)
    assert impedance.imag / impedance.real == pytest.approx(quality, rel=tolerance)


def test_inductance_at_6_ghz(run_ngspice, tmp_path):
    _, admittance = measure(run_ngspice, tmp_path, "inductance", frequencies=[6 * GHZ])
    impedance = coil_impedance(admittance[0], 6 * GHZ)
    assert impedance.imag / (2 * np.pi * 6 * GHZ) == pytest.approx(INDUCTANCE, rel=1e-3)


def test_substrate_capacitance(run_ngspice, tmp_path):
    deck = f"""substrate
.include {MODEL}
x1 0 0 sub lna_coil l={INDUCTANCE:g}
vdrive sub 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 6e9 6e9
let c = imag(-i(vdrive))/(2*pi*6e9)
echo "c = $&c" > substrate.txt
.endc
.end
"""
    run_ngspice(deck, tmp_path)
    figures = read_figures(tmp_path / "substrate.txt")
    assert figures["c"] == pytest.approx(10e-15 * INDUCTANCE / 1e-9, rel=1e-3)


# Temperature

@pytest.mark.parametrize("temperature, loss_ratio", [(85, 1.19), (-20, 0.80)])
def test_temperature(run_ngspice, tmp_path, temperature, loss_ratio):
    nominal_rdc, nominal = measure(run_ngspice, tmp_path, "nominal", frequencies=[6 * GHZ])
    rdc, admittance = measure(run_ngspice, tmp_path, "corner", temperature=temperature, frequencies=[6 * GHZ])

    assert rdc / nominal_rdc == pytest.approx(1 + TEMPERATURE_COEFFICIENT * (temperature - 27), rel=1e-3)

    # The ladder keeps its 6 GHz loss coefficient only near 27 C, so check the stated whole percent
    resistance = coil_impedance(admittance[0], 6 * GHZ).real
    nominal_resistance = coil_impedance(nominal[0], 6 * GHZ).real
    assert resistance / nominal_resistance == pytest.approx(loss_ratio, abs=6e-3)


# DC resistance scale

def test_rdc_scale_adds_dc_resistance_only(run_ngspice, tmp_path):
    nominal_rdc, nominal = measure(run_ngspice, tmp_path, "nominal", frequencies=[6 * GHZ])
    rdc, admittance = measure(run_ngspice, tmp_path, "scaled", header=".param coil_rdc_scale=2",
                              frequencies=[6 * GHZ])

    assert rdc == pytest.approx(2 * nominal_rdc, rel=1e-3)

    # The ladder stays as sized for the nominal coil, so the added 4.23 ohm shows in full at 6 GHz
    impedance = coil_impedance(admittance[0], 6 * GHZ)
    nominal_impedance = coil_impedance(nominal[0], 6 * GHZ)
    assert impedance.real - nominal_impedance.real == pytest.approx(nominal_rdc, rel=5e-3)
    assert impedance.imag == pytest.approx(nominal_impedance.imag, rel=1e-4)
    assert impedance.imag / impedance.real == pytest.approx(8.33, rel=5e-3)


# Broken runs

def test_missing_model_fails(run_ngspice, tmp_path):
    deck = (f"missing model\n.include {tmp_path / 'absent.lib'}\n"
            "x1 plus 0 0 lna_coil\nvdrive plus 0 dc 1\n.op\n.end\n")
    with pytest.raises(AssertionError, match="absent.lib"):
        run_ngspice(deck, tmp_path)


def test_missing_vector_fails(run_ngspice, tmp_path):
    deck = ("missing vector\nr1 plus 0 1\nvdrive plus 0 dc 1\n.control\nset num_threads=1\nop\n"
            'echo "rdc = $&absent" > missing.txt\n.endc\n.end\n')
    run_ngspice(deck, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="rdc is ''"):
        read_figures(tmp_path / "missing.txt")
