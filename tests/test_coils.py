import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
MODEL = REPOSITORY / "models" / "coils.lib"
TOP = REPOSITORY / "netlist" / "lna_top.spice"
LAYOUT = REPOSITORY / "layout"
CASES = Path(__file__).resolve().parent / "cases"

GHZ = 1e9
MU0 = 4e-7 * np.pi
SHEET_OHMS = 0.011
TEMPERATURE_COEFFICIENT = 3.8e-3
FIGURE = re.compile(r"^(\w+) = (.*)$")
EXTRACTED = re.compile(r"^C\w* (plus|minus) sub (\d+(?:\.\d*)?)([afp])(?: \*\*FLOATING)?$")
FEMTOFARADS = {"a": 1e-3, "f": 1.0, "p": 1e3}

# 4.5 turns of 4 um on a 6 um pitch, 146 um across
NOMINAL = (4.5, 4e-6, 2e-6, 146e-6)
NOMINAL_LINE = "turns=4.5 width=4u space=2u outer=146u"

GEOMETRIES = [
    NOMINAL,
    (6, 3e-6, 2e-6, 128e-6),
    (2, 12e-6, 5e-6, 82e-6),
    (3.75, 5e-6, 3e-6, 150e-6),
]


def instance(turns, width, space, outer):
    return f"turns={turns:g} width={width:g} space={space:g} outer={outer:g}"


# Coil geometry

def trace_length(turns, width, space, outer):
    """Drawn centreline: the 10 um lead, then sides d, d, d-p, d-p, d-2p and so on."""
    side = outer - width
    pitch = width + space
    sides = [side - pitch * (segment // 2) for segment in range(round(4 * turns))]
    return 10e-6 + sum(sides)


def wheeler(turns, width, space, outer):
    ring = turns * width + (turns - 1) * space
    inner = outer - 2 * ring
    fill = (outer - inner) / (outer + inner)
    return 2.34 * MU0 * turns ** 2 * (outer + inner) / 2 / (1 + 2.75 * fill)


def ladder_loss(rdc, inductance, frequency):
    """Series loss of the skin ladder sized for Q = 10 at 6 GHz, corners 3 and 12 GHz."""

    def shape(f):
        return 3 * GHZ * f ** 2 / ((3 * GHZ) ** 2 + f ** 2) + 0.5 * 12 * GHZ * f ** 2 / ((12 * GHZ) ** 2 + f ** 2)

    loss_6ghz = 2 * np.pi * 6 * GHZ * inductance / 10
    return rdc + (loss_6ghz - rdc) * shape(frequency) / shape(6 * GHZ)


def netlist_geometry(coil):
    """Geometry words of instance x<coil> in lna_top.spice."""
    lines = [line for line in TOP.read_text().splitlines()
             if line.split()[:1] == [f"x{coil}"] and "lna_coil" in line.split()]
    assert len(lines) == 1, f"lna_top.spice: {len(lines)} lines for x{coil}"
    return " ".join(lines[0].split()[5:])


# ngspice runs

def measure(run_ngspice, folder, name, geometry=NOMINAL_LINE, header="", temperature=27, frequencies=()):
    """DC resistance and port admittances of a coil driven at plus, with minus and sub at ground,
    and the substrate capacitance in fF of both ends of a copy driven at sub."""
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
x1 plus 0 0 lna_coil {geometry}
vdrive plus 0 dc 1 ac 1
x2 0 0 sub lna_coil {geometry}
vsub sub 0 dc 0 ac 1
.control
set num_threads=1
option temp={temperature}
op
let rdc = -1/i(vdrive)
echo "rdc = $&rdc" > {name}.txt
ac lin 1 1e6 1e6
let c = 1e15*imag(-i(vsub))/(2*pi*1e6)
echo "c = $&c" >> {name}.txt
{chr(10).join(steps)}
.endc
.end
"""
    run_ngspice(deck, folder, name=f"{name}.cir")
    figures = read_figures(Path(folder) / f"{name}.txt")

    expected = ["rdc", "c"] + [f"y_{part}_{index}" for index in range(len(frequencies)) for part in ("real", "imag")]
    assert sorted(figures) == sorted(expected), f"{name}: printed {sorted(figures)}"
    admittances = [complex(figures[f"y_real_{index}"], figures[f"y_imag_{index}"])
                   for index in range(len(frequencies))]
    return figures["rdc"], figures["c"], np.array(admittances)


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


def coil_impedance(admittance, frequency, capacitance):
    """Series impedance without the half of the substrate capacitance (fF) at the driven end."""
    return 1 / (admittance - 2j * np.pi * frequency * capacitance * 1e-15 / 2)


# Magic runs

def magic(script, folder, environment=None):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, env={**os.environ, **(environment or {})}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def extracted_capacitance(layout, coil, folder):
    """Draw x<coil> with the lna_coil.tcl in layout and return Magic's capacitance to substrate."""
    gds = Path(folder) / f"lna_{coil}.gds"
    log = magic(layout / "lna_coil.tcl", folder, {"COIL": coil, "MAGIC_GDS": str(gds)})
    assert gds.is_file(), f"Magic drew no coil {coil}:\n{log[-2000:]}"

    script = Path(folder) / "extract.tcl"
    script.write_text(f"gds read {gds.name}\nload lna_{coil}\nextract all\n"
                      "ext2spice cthresh 0\next2spice\nquit -noprompt\n")
    magic(script, folder)
    return read_extracted(Path(folder) / f"lna_{coil}.spice")


def read_extracted(path):
    """The one capacitor of a coil net to substrate, in fF."""
    assert path.is_file(), f"{path.name}: Magic wrote no netlist"
    capacitances = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = EXTRACTED.match(line)
        assert match, f"{path.name}: unread line '{line}'"
        capacitances.append(float(match.group(2)) * FEMTOFARADS[match.group(3)])
    assert len(capacitances) == 1, f"{path.name}: {len(capacitances)} capacitors, not one"
    return capacitances[0]


# DC resistance

def test_dc_resistance_of_nominal_coil(run_ngspice, tmp_path):
    length = trace_length(*NOMINAL)
    assert length * 1e6 == pytest.approx(2134, rel=1e-9)

    rdc, _, _ = measure(run_ngspice, tmp_path, "nominal")
    assert rdc == pytest.approx(5.8685, rel=1e-3)


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_dc_resistance_follows_geometry(run_ngspice, tmp_path, geometry):
    rdc, _, _ = measure(run_ngspice, tmp_path, "geometry", instance(*geometry))
    width = geometry[1]
    assert rdc == pytest.approx(SHEET_OHMS * trace_length(*geometry) / width, rel=1e-3)


# Inductance and quality factor

def test_inductance_of_nominal_coil(run_ngspice, tmp_path):
    assert wheeler(*NOMINAL) * 1e9 == pytest.approx(4.5945, rel=1e-4)

    _, capacitance, admittance = measure(run_ngspice, tmp_path, "nominal", frequencies=[6 * GHZ])
    impedance = coil_impedance(admittance[0], 6 * GHZ, capacitance)
    assert impedance.imag / (2 * np.pi * 6 * GHZ) * 1e9 == pytest.approx(4.5945, rel=1e-3)


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_inductance_at_6_ghz(run_ngspice, tmp_path, geometry):
    _, capacitance, admittance = measure(run_ngspice, tmp_path, "inductance", instance(*geometry),
                                         frequencies=[6 * GHZ])
    impedance = coil_impedance(admittance[0], 6 * GHZ, capacitance)
    assert impedance.imag / (2 * np.pi * 6 * GHZ) * 1e9 == pytest.approx(wheeler(*geometry) * 1e9, rel=1e-3)


@pytest.mark.parametrize("frequency, quality, tolerance", [
    (3.1 * GHZ, 7.75, 1e-3),
    (6.0 * GHZ, 10.0, 1e-3),
    (8.0 * GHZ, 11.32, 1e-3),
])
def test_quality_factor(run_ngspice, tmp_path, frequency, quality, tolerance):
    _, capacitance, admittance = measure(run_ngspice, tmp_path, "quality", frequencies=[frequency])
    impedance = coil_impedance(admittance[0], frequency, capacitance)
    assert impedance.imag / impedance.real == pytest.approx(quality, rel=tolerance)


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_loss_rises_as_root_of_frequency(run_ngspice, tmp_path, geometry):
    frequencies = [3.1 * GHZ, 6 * GHZ, 8 * GHZ]
    rdc, capacitance, admittances = measure(run_ngspice, tmp_path, "loss", instance(*geometry),
                                            frequencies=frequencies)
    losses = [coil_impedance(admittance, frequency, capacitance).real
              for admittance, frequency in zip(admittances, frequencies)]

    for frequency, loss in zip(frequencies, losses):
        assert loss == pytest.approx(ladder_loss(rdc, wheeler(*geometry), frequency), rel=1e-3)
        assert loss / losses[1] == pytest.approx(np.sqrt(frequency / (6 * GHZ)), rel=0.05)


# Temperature

@pytest.mark.parametrize("temperature, loss_ratio", [(85, 1.195), (-20, 0.808)])
def test_temperature(run_ngspice, tmp_path, temperature, loss_ratio):
    nominal_rdc, capacitance, nominal = measure(run_ngspice, tmp_path, "nominal", frequencies=[6 * GHZ])
    rdc, _, admittance = measure(run_ngspice, tmp_path, "corner", temperature=temperature,
                                 frequencies=[6 * GHZ])

    assert rdc / nominal_rdc == pytest.approx(1 + TEMPERATURE_COEFFICIENT * (temperature - 27), rel=1e-3)

    # The ladder follows 3.8e-3 per K only to first order, so the 6 GHz loss
    # falls about 2 % short of it at either end of the range
    resistance = coil_impedance(admittance[0], 6 * GHZ, capacitance).real
    nominal_resistance = coil_impedance(nominal[0], 6 * GHZ, capacitance).real
    assert resistance / nominal_resistance == pytest.approx(loss_ratio, abs=2e-3)
    assert resistance / nominal_resistance == pytest.approx(
        1 + TEMPERATURE_COEFFICIENT * (temperature - 27), rel=0.03)


# Each coil as drawn can reach Q = 10 at 6 GHz, since crowding between the
# turns and the substrate take the loss that its DC resistance leaves

@pytest.mark.parametrize("coil", ["ls1", "ld1", "lg2", "ls2", "ld2"])
def test_dc_resistance_leaves_half_of_the_loss(run_ngspice, tmp_path, coil):
    geometry = netlist_geometry(coil)
    rdc, _, _ = measure(run_ngspice, tmp_path, "drawn", geometry)
    words = dict(word.split("=") for word in geometry.split())
    numbers = [float(words.get(key, "2u").rstrip("u")) * 1e-6 if key != "turns" else float(words[key])
               for key in ("turns", "width", "space", "outer")]
    loss = 2 * np.pi * 6 * GHZ * wheeler(*numbers) / 10
    assert rdc <= loss / 2, f"x{coil} {geometry}: {rdc:.2f} ohm at DC, {loss:.2f} ohm at 6 GHz"


# Substrate capacitance

@pytest.mark.parametrize("coil", ["ls1", "ld1", "lg2", "ls2", "ld2"])
def test_capacitance_against_extraction(run_ngspice, tmp_path, coil):
    geometry = netlist_geometry(coil)
    extracted = extracted_capacitance(LAYOUT, coil, tmp_path)
    _, capacitance, _ = measure(run_ngspice, tmp_path, "substrate", geometry)
    assert capacitance == pytest.approx(extracted, rel=0.2), f"x{coil} {geometry}"


def test_capacitance_of_nominal_coil(run_ngspice, tmp_path):
    # The drawing reads its geometry from ../netlist/lna_top.spice beside
    # its own folder, so a copy of it draws the nominal coil here
    layout = tmp_path / "layout"
    layout.mkdir()
    for script in ("lna_coil.tcl", "lib.tcl"):
        shutil.copy(LAYOUT / script, layout)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "lna_top.spice").write_text(f"xnominal plus minus sub lna_coil {NOMINAL_LINE}\n")

    extracted = extracted_capacitance(layout, "nominal", tmp_path)
    assert extracted == pytest.approx(71.62, rel=1e-3)

    _, capacitance, _ = measure(run_ngspice, tmp_path, "substrate")
    assert capacitance == pytest.approx(64.9, rel=2e-3)


def test_extracted_capacitance_reading():
    assert read_extracted(CASES / "coil_extracted.spice") == pytest.approx(71.62, rel=1e-9)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(AssertionError, match="wrote no netlist"):
        read_extracted(tmp_path / "lna_absent.spice")


@pytest.mark.parametrize("name, message", [
    ("coil_no_capacitor.spice", "0 capacitors"),
    ("coil_two_nets.spice", "2 capacitors"),
    ("coil_garbled.spice", "unread line"),
])
def test_broken_extraction_fails(name, message):
    with pytest.raises(AssertionError, match=message):
        read_extracted(CASES / name)


# Scale factors of the coil crossings

def nominal_and_scaled(run_ngspice, folder, header):
    """The nominal coil and the same coil under a scale parameter, each at 6 GHz."""
    nominal = measure(run_ngspice, folder, "nominal", frequencies=[6 * GHZ])
    scaled = measure(run_ngspice, folder, "scaled", header=header, frequencies=[6 * GHZ])
    return nominal, scaled


def test_rdc_scale_adds_dc_resistance_only(run_ngspice, tmp_path):
    (nominal_rdc, nominal_capacitance, nominal), (rdc, capacitance, admittance) = nominal_and_scaled(
        run_ngspice, tmp_path, ".param coil_rdc_scale=2")

    assert rdc == pytest.approx(2 * nominal_rdc, rel=1e-3)
    assert capacitance == pytest.approx(nominal_capacitance, rel=1e-4)

    # The ladder stays as sized for the nominal coil, so the added 5.87 ohm shows in full at 6 GHz
    impedance = coil_impedance(admittance[0], 6 * GHZ, capacitance)
    nominal_impedance = coil_impedance(nominal[0], 6 * GHZ, nominal_capacitance)
    assert impedance.real - nominal_impedance.real == pytest.approx(nominal_rdc, rel=5e-3)
    assert impedance.imag == pytest.approx(nominal_impedance.imag, rel=1e-4)
    assert impedance.imag / impedance.real == pytest.approx(7.47, rel=5e-3)


def test_cap_scale_scales_substrate_capacitance_only(run_ngspice, tmp_path):
    (nominal_rdc, nominal_capacitance, nominal), (rdc, capacitance, admittance) = nominal_and_scaled(
        run_ngspice, tmp_path, ".param coil_cap_scale=2")

    assert capacitance == pytest.approx(2 * nominal_capacitance, rel=1e-4)
    assert rdc == pytest.approx(nominal_rdc, rel=1e-4)

    # Only the plus end shows at the driven port, so the port admittance gains half of the added capacitance
    added = (admittance[0] - nominal[0]).imag / (2 * np.pi * 6 * GHZ) * 1e15
    assert added == pytest.approx(nominal_capacitance / 2, rel=1e-3)
    impedance = coil_impedance(admittance[0], 6 * GHZ, capacitance)
    nominal_impedance = coil_impedance(nominal[0], 6 * GHZ, nominal_capacitance)
    assert impedance == pytest.approx(nominal_impedance, rel=1e-4)


# Broken runs

def test_missing_model_fails(run_ngspice, tmp_path):
    deck = (f"missing model\n.include {tmp_path / 'absent.lib'}\n"
            f"x1 plus 0 0 lna_coil {NOMINAL_LINE}\nvdrive plus 0 dc 1\n.op\n.end\n")
    with pytest.raises(AssertionError, match="absent.lib"):
        run_ngspice(deck, tmp_path)


def test_missing_vector_fails(run_ngspice, tmp_path):
    deck = ("missing vector\nr1 plus 0 1\nvdrive plus 0 dc 1\n.control\nset num_threads=1\nop\n"
            'echo "rdc = $&absent" > missing.txt\n.endc\n.end\n')
    run_ngspice(deck, tmp_path)
    with pytest.raises(pytest.fail.Exception, match="rdc is ''"):
        read_figures(tmp_path / "missing.txt")
