"""Verilog-A model of the LNA, fitted from block simulations and compared with the transistors."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import scipy.optimize

from . import cli, compression, twotone
from .spice import run_ngspice
from .readers import read_noise
from .rf import (BAND_HIGH_HZ, BAND_LOW_HZ, BOLTZMANN, FREQUENCY_TOLERANCE_HZ, STEP_FREQUENCY_HZ,
                 MeasurementError, noise_figure_db, value_at)

REPOSITORY = Path(__file__).resolve().parent.parent
CORE = REPOSITORY / "netlist" / "lna_core.spice"
TOP = REPOSITORY / "netlist" / "lna_top.spice"
COIL_LIBRARY = REPOSITORY / "models" / "coils.lib"
OSDI = REPOSITORY / "build" / "lna.osdi"

# Blocks and coils are fitted on a coarse grid over the band, and the model is
# compared with the transistors on a finer one.
FIT_POINTS = 11
COMPARE_POINTS = 50
FIT_FREQUENCIES = np.linspace(BAND_LOW_HZ, BAND_HIGH_HZ, FIT_POINTS)
COMPARE_FREQUENCIES = np.linspace(BAND_LOW_HZ, BAND_HIGH_HZ, COMPARE_POINTS)

# noise figure points of the comparison, by figure name
NOISE_POINTS = {"3g1": BAND_LOW_HZ, "6g": STEP_FREQUENCY_HZ, "8g": BAND_HIGH_HZ}

# coil instances of the top netlist and the model's name for each
COILS = {"xls1": "s1", "xld1": "d1", "xlg2": "g2", "xls2": "s2", "xld2": "d2"}

RANGE_NAMES = {"hg": "high-gain", "lg": "low-gain"}

# core nodes that the model carries, and the supplies
MODEL_NODES = {"rfin", "s1", "x", "xc", "g2", "s2", "y", "outi", "rfout"}
SUPPLIES = {"vdd", "vss"}

# capacitors that the model carries, each one or more cap_cmim units in parallel,
# and the cascode gate's bypass, which the CS copies carry
CAPACITORS = ("cblock", "cc", "cout", "cdec", "cbyp_casc")

# the kit's ESD cells
PROTECTION = ("diodevdd_", "diodevss_")

# the bench's routing capacitance at the RFIN pad, and its supply feed
PIN_CAPACITANCE = 30e-15
SUPPLY_INDUCTANCE = 1e-9
SUPPLY_RESISTANCE = 1.0

# DC path of a bias pin whose AC level its own bypass sets
BIAS_HOLD = 1e6

# Transconductance terms: +-60 mV around the bias, fitted with a fifth-order
# polynomial so that the square and cubic terms are not bent by higher orders.
SWEEP_HALF_V = 0.06
SWEEP_POINTS = 61
FIT_ORDER = 5

# Two-tone: tones 10 MHz apart share 5 MHz, so a 200 ns window holds whole
# cycles of both tones and both third-order products. -30 dBm a tone is more
# than 20 dB under the IIP3, and -40 dBm checks the 3:1 slope.
TONES = (5.995e9, 6.005e9)
LEVELS_DBM = (-30.0, -40.0)
SETTLE = 20e-9
WINDOW = 200e-9
MODEL_STEP = 1e-12
TRANSISTOR_STEP = 2e-12

OP_NODES = {
    "vdd": "vdd", "rfin": "rfin", "s1": "xdut.s1", "x": "xdut.x", "g2": "xdut.g2", "s2": "xdut.s2",
    "y": "xdut.y", "outi": "xdut.xcore.outi", "vbcg": "xdut.xcore.vbcg",
    "vbcs": "xdut.xcore.vbcs", "vcasc": "xdut.xcore.vcasc", "vbsf": "xdut.xcore.vbsf",
}

BENCH = f"""\
* supply through the package
vsup vbat 0 {{vdd}}
lpkg vbat vpkg {SUPPLY_INDUCTANCE:g}
rpkg vpkg vdd {SUPPLY_RESISTANCE:g}
iref 0 iref 100u
vgain gain_drive 0 {{gain_level*vdd}}
rgain gain_drive gain 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
xdut rfin rfout iref gain pd vdd 0 lna_top
cpin rfin 0 30f
cpout rfout 0 30f
"""

# Each deck includes the corner's header last, so that its parameters
# override the defaults of the netlists (ngspice keeps the last .param).
TRANSISTOR_DECK = """\
LNA transistors, operating point, S21 at 6 GHz and S11 and S21 over the band in both ranges

.include {netlist}
.include {top}
.include {header}
.param gain_level=1

{bench}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
save all
{ranges}
.endc
.end
"""

# The port resistors are noiseless, so the 290 K source noise is added in post-processing.
TRANSISTOR_NOISE_DECK = """\
LNA transistors, noise over the band, high-gain range

.include {netlist}
.include {top}
.include {header}
.param gain_level=1

{bench}
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
{noise}
.endc
.end
"""

# Each noise run adds a spectrum plot and an integrated plot, so wrdata steps back first.
NOISE_SWEEP = """\
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin {points} {low} {high}
setplot previous
wrdata {output} inoise_spectrum"""

TWO_TONE_DECK = """\
LNA transistors, two-tone at 6 GHz, low-gain range

.include {netlist}
.include {top}
.include {header}
.param gain_level=0

{bench}
vtone1 tone_mid 0 sin(0 {amplitude} {first})
vtone2 source tone_mid sin(0 {amplitude} {second})
rsrc source rfin 50
rload rfout 0 50

.control
save rfout
tran {step} {stop} 0 {step}
wrdata {output} v(rfout)
.endc
.end
"""

BLOCK_DECK = """\
LNA blocks at the operating point of each range

.include {netlist}
.include {header}

{blocks}

.control
save all
{band}
.endc
.end
"""

# Each stage's output is held through a small noiseless resistor, whose voltage
# gives the short-circuit noise current of the stage.
NOISE_DECK = """\
LNA stages, output noise at the operating point of each range

.include {netlist}
.include {header}

{copies}

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""
PROBE_RESISTANCE = 1.0

PARTS_DECK = """\
LNA parts over the band, each end excited in turn

.include {library}
.include {header}

{copies}

.control
{band}
.endc
.end
"""

# The table's options are cleared again, so that the sweeps after it write plain columns.
BAND_SWEEP = """\
ac lin {points} {low} {high}
{prints}
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
unset wr_singlescale
unset wr_vecnames"""

MODEL_DECK = """\
LNA model, S21 at 6 GHz and S11 and S21 over the band in both ranges

.model lna_hg lna_model {params_hg}
.model lna_lg lna_model {params_lg}

{ports}

.control
pre_osdi {osdi}
sp lin 3 5.9e9 6.1e9
let s21_hg = db(S_2_1)
let s21_lg = db(S_4_3)
let s21_hg_centre = s21_hg[1]
let s21_lg_centre = s21_lg[1]
echo "model_s21_hg = $&s21_hg_centre"
echo "model_s21_lg = $&s21_lg_centre"
{band}
.endc
.end
"""

MODEL_NOISE_DECK = """\
LNA model, noise over the band, high-gain range

.model lna_hg lna_model {params_hg}

vsrc src 0 dc 0 ac 1
rsrc src pad 50 noisy=0
cpad pad 0 {c_pad}
cblock pad rfin {c_block}
nlna rfin rfout 0 lna_hg
cpout rfout 0 30f
rload rfout 0 50 noisy=0

.control
pre_osdi {osdi}
{noise}
.endc
.end
"""

# one copy of the port bench a range, ports 1 and 2 high gain, 3 and 4 low gain
# The core's DC block sits between the pad and the model's rfin, M1's source.
MODEL_PORTS = """\
vport{input} pad_{label} 0 dc 0 ac {drive} portnum {input} z0 50
cpad_{label} pad_{label} 0 {c_pad}
cblock_{label} pad_{label} rfin_{label} {c_block}
nlna_{label} rfin_{label} rfout_{label} 0 lna_{label}
cpout_{label} rfout_{label} 0 30f
vport{output} rfout_{label} 0 dc 0 ac 0 portnum {output} z0 50
"""

MODEL_TWO_TONE_DECK = """\
LNA model, two-tone at 6 GHz, low-gain range

.model lna_lg lna_model {params_lg}

vtone1 tone_mid 0 sin(0 {amplitude} {first})
vtone2 source tone_mid sin(0 {amplitude} {second})
rsrc source pad 50
cpad pad 0 {c_pad}
cblock pad rfin {c_block}
nlna rfin rfout 0 lna_lg
cpout rfout 0 30f
rload rfout 0 50

.control
pre_osdi {osdi}
save rfout
tran {step} {stop} 0 {step}
wrdata {output} v(rfout)
.endc
.end
"""


# Netlist reading

def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)", text.strip().lower())
    if match is None:
        raise MeasurementError(f"cannot read the value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    """Netlist lines with continuations joined and comment lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def instance(line):
    """Name, nodes, subcircuit and parameters of a subcircuit instance."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3 or words[:len(positional)] != positional:
        raise MeasurementError(f"cannot read the instance: {line}")
    parameters = {}
    for word in words[len(positional):]:
        key, value = word.split("=", 1)
        if key.lower() in parameters:
            raise MeasurementError(f"{key} given twice: {line}")
        si_value(value)
        parameters[key.lower()] = value
    nodes = [node.lower() for node in positional[1:-1]]
    return positional[0].lower(), nodes, positional[-1].lower(), parameters


def parameter_text(parameters):
    return " ".join(f"{key}={value}" for key, value in parameters.items())


def coil_lines(text):
    """Plus and minus nodes and the parameters of each coil of the top netlist."""
    coils = {}
    for line in logical_lines(text):
        if line.split()[0].lower() not in COILS:
            continue
        name, nodes, subcircuit, parameters = instance(line)
        if subcircuit != "lna_coil" or len(nodes) != 3:
            raise MeasurementError(f"not a three-pin lna_coil: {line}")
        if nodes[2] != "vss" or not set(nodes[:2]) <= MODEL_NODES | SUPPLIES:
            raise MeasurementError(f"coil on a node the model does not carry: {line}")
        if COILS[name] in coils:
            raise MeasurementError(f"{name} is given twice in the top netlist")
        coils[COILS[name]] = (nodes[0], nodes[1], parameters)
    missing = sorted(name for name, key in COILS.items() if key not in coils)
    if missing:
        raise MeasurementError(f"coils not found in the top netlist: {', '.join(missing)}")
    return coils


def part_values(directory, name, header, library, blocks):
    """Run copies of parts with a library of their models, and read their admittances over the band."""
    table = (directory / f"{name}.txt").resolve()
    deck = PARTS_DECK.format(header=header, library=library, copies="\n".join(blocks.lines),
                             band=blocks.band(table))
    run_ngspice(directory, name, deck)
    return read_table(table, blocks.names)


# Skin rung corners searched, from a grid and then refined
CORNER_LOW_HZ = 0.3e9
CORNER_HIGH_HZ = 100e9
CORNER_GRID = 24


def ladder_impedance(frequencies, ladder):
    """Impedance of a coil ladder: series resistance and inductance, then two
    skin rungs, each an inductance beside a resistance that sets its corner."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    impedance = ladder["r"] + 1j * omega * ladder["l"]
    for rung in ("skin1", "skin2"):
        corner = 2 * np.pi * ladder[f"f{rung}"]
        impedance = impedance + 1j * omega * ladder[f"l{rung}"] * corner / (corner + 1j * omega)
    return impedance


def _ladder_solve(omega, impedance, corners):
    """Non-negative series R, L and rung inductances for fixed rung corners, and the
    residual in parts of the coil's own resistance and reactance."""
    columns = [np.ones_like(omega), 1j * omega] + [1j * omega * corner / (corner + 1j * omega)
                                                  for corner in corners]
    matrix = np.column_stack(columns)
    weights = np.concatenate([1 / np.abs(impedance.real), 1 / np.abs(impedance.imag)])
    stacked = np.vstack([matrix.real, matrix.imag]) * weights[:, None]
    target = np.concatenate([impedance.real, impedance.imag]) * weights
    scale = np.linalg.norm(stacked, axis=0)
    solution, _ = scipy.optimize.nnls(stacked / scale, target)
    solution = solution / scale
    return solution, stacked @ solution - target


def fit_ladder(frequencies, impedance):
    """Ladder of a coil fitted by least squares to its series impedance over the band.

    The rung corners come from a grid and are then refined, each step solving the
    four element values that are linear in the impedance.
    """
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if np.any(impedance.real <= 0) or np.any(impedance.imag <= 0):
        raise MeasurementError("a coil shows no positive series resistance and reactance over the band")
    grid = np.geomspace(2 * np.pi * CORNER_LOW_HZ, 2 * np.pi * CORNER_HIGH_HZ, CORNER_GRID)
    pairs = [(low, high) for index, low in enumerate(grid) for high in grid[index + 1:]]
    best = min(pairs, key=lambda pair: np.sum(_ladder_solve(omega, impedance, pair)[1] ** 2))
    bounds = (np.log(grid[0]), np.log(grid[-1]))
    refined = scipy.optimize.least_squares(
        lambda logs: _ladder_solve(omega, impedance, np.exp(logs))[1], np.log(best), bounds=bounds)
    corners = np.sort(np.exp(refined.x))
    (r, l, lskin1, lskin2), _ = _ladder_solve(omega, impedance, corners)
    return {"r": r, "l": l, "lskin1": lskin1, "fskin1": corners[0] / (2 * np.pi),
            "lskin2": lskin2, "fskin2": corners[1] / (2 * np.pi)}


def coil_values(directory, header, text, library=COIL_LIBRARY):
    """Fitted ladder of each coil over the band, and its substrate capacitance by node.

    Every coil line of the top netlist is copied into a deck with the coil model,
    so that nothing of the model is repeated here.
    """
    coils = coil_lines(text)
    blocks = Blocks()
    for key, (_, _, parameters) in coils.items():
        for excited in ("plus", "minus"):
            copy = f"coil_{key}_{excited}"
            blocks.source(f"{copy}_plus", f"{copy}_plus", 0.0, excited == "plus")
            blocks.source(f"{copy}_minus", f"{copy}_minus", 0.0, excited == "minus")
            blocks.lines.append(f"x{copy} {copy}_plus {copy}_minus 0 lna_coil {parameter_text(parameters)}")
        blocks.admittance(f"coil_{key}_pp", f"coil_{key}_plus_plus")
        blocks.admittance(f"coil_{key}_mp", f"coil_{key}_plus_minus")
        blocks.admittance(f"coil_{key}_mm", f"coil_{key}_minus_minus")
    values = part_values(directory, "coils", header, library, blocks)

    ladders = {}
    substrate = {}
    for key, (plus, minus, _) in coils.items():
        transfer = values[f"coil_{key}_mp"]
        if np.any(transfer == 0):
            raise MeasurementError(f"coil {key} passes no current")
        try:
            ladders[key] = fit_ladder(FIT_FREQUENCIES, -1 / transfer)
        except MeasurementError as error:
            raise MeasurementError(f"coil {key}: {error}") from None
        for node, own in ((plus, "pp"), (minus, "mm")):
            capacitance = capacitance_fit(values[f"coil_{key}_{own}"] + transfer)
            substrate[node] = substrate.get(node, 0.0) + capacitance
    return ladders, substrate


def core_parts(text):
    """Wire loads by node, the units of each coupling capacitor, and the pad protection."""
    wires = {}
    capacitors = {}
    protection = []
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower()
        group = re.fullmatch(r"x(cblock|cc|cout|cdec|cbyp_casc)\d*", name)
        if name.startswith("cw_"):
            if len(words) != 4:
                raise MeasurementError(f"cannot read the wire load: {line}")
            wires[words[1].lower()] = wires.get(words[1].lower(), 0.0) + si_value(words[3])
        elif group:
            unit, nodes, subcircuit, parameters = instance(line)
            if subcircuit != "cap_cmim" or len(nodes) != 2 or not {"w", "l"} <= set(parameters):
                raise MeasurementError(f"not a cap_cmim with w and l: {line}")
            capacitors.setdefault(group.group(1), []).append((unit, nodes, parameters))
        elif any(word.lower().startswith(PROTECTION) for word in words[1:]):
            unit, nodes, subcircuit, parameters = instance(line)
            if subcircuit.startswith(PROTECTION):
                if "rfin" not in nodes or not set(nodes) <= {"rfin"} | SUPPLIES:
                    raise MeasurementError(f"ESD cell off the RFIN pad: {line}")
                protection.append((unit, nodes, subcircuit, parameters))

    missing = [name for name in CAPACITORS if name not in capacitors]
    if missing:
        raise MeasurementError(f"capacitors not found in the core netlist: {', '.join(missing)}")
    for name, units in capacitors.items():
        names = [unit for unit, _, _ in units]
        if len(set(names)) != len(names):
            raise MeasurementError(f"a unit of {name} is given twice in the core netlist")
        if any(set(nodes) != set(units[0][1]) for _, nodes, _ in units):
            raise MeasurementError(f"the units of {name} do not share their two nodes")
    return wires, capacitors, protection


# ngspice output

def echoed(log, names):
    """Values that a deck echoed as `name = value`."""
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, flags=re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)} unreadable: {match.group(2)}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the simulation printed no {missing[0]} ({len(missing)} missing)")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite")
    return values


# Transistor reference

def s_table(table, ports):
    """Control lines of an S-parameter sweep over the band that tabulate S11 and S21
    of each labelled pair of input and output ports."""
    lines = [f"sp lin {COMPARE_POINTS} {BAND_LOW_HZ} {BAND_HIGH_HZ}"]
    names = []
    for label, (first, second) in ports.items():
        for name, entry in (("s11", f"S_{first}_{first}"), ("s21", f"S_{second}_{first}")):
            lines += [f"let {name}_{label}_re = real({entry})", f"let {name}_{label}_im = imag({entry})"]
            names += [f"{name}_{label}_re", f"{name}_{label}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(names)}",
              "unset wr_singlescale", "unset wr_vecnames"]
    return lines, names


def noise_sweep(output):
    return NOISE_SWEEP.format(points=COMPARE_POINTS, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, output=output)


def band_noise_figure(path):
    frequencies, inoise = read_noise(path)
    if len(frequencies) != COMPARE_POINTS or np.any(np.abs(frequencies - COMPARE_FREQUENCIES) > FREQUENCY_TOLERANCE_HZ):
        raise MeasurementError(f"{path.name}: not the {COMPARE_POINTS} points of the band")
    return {key: value_at(frequencies, noise_figure_db(inoise), frequency)
            for key, frequency in NOISE_POINTS.items()}


def transistor_reference(directory, header, netlist):
    """Operating point and S21 at 6 GHz of each range, S11 and S21 over the band, and the
    noise figure of the high-gain range."""
    ranges = []
    tables = {}
    for level, label in ((1, "hg"), (0, "lg")):
        lines = [f"alterparam gain_level={level}", "reset"] if level == 0 else []
        lines.append("op")
        for key, node in OP_NODES.items():
            lines += [f"let op_{key} = v({node})", f'echo "op_{label}_{key} = $&op_{key}"']
        lines += ["sp lin 3 5.9e9 6.1e9", "let s21 = db(S_2_1)", "let s21_centre = s21[1]",
                  f'echo "transistor_s21_{label} = $&s21_centre"']
        table = (directory / f"transistor_sp_{label}.txt").resolve()
        band, names = s_table(table, {label: (1, 2)})
        tables[label] = (table, names)
        ranges.append("\n".join(lines + band))
    deck = TRANSISTOR_DECK.format(header=header, netlist=netlist, top=TOP, bench=BENCH,
                                  ranges="\n\n".join(ranges))
    log = run_ngspice(directory, "transistors", deck)
    names = [f"op_{label}_{key}" for label in ("hg", "lg") for key in OP_NODES]
    names += ["transistor_s21_hg", "transistor_s21_lg"]
    values = echoed(log, names)
    band = {}
    for table, names in tables.values():
        band.update(read_table(table, names, COMPARE_FREQUENCIES))

    output = (directory / "transistor_noise.txt").resolve()
    deck = TRANSISTOR_NOISE_DECK.format(header=header, netlist=netlist, top=TOP, bench=BENCH,
                                        noise=noise_sweep(output))
    run_ngspice(directory, "transistor_noise", deck)
    return values, band, band_noise_figure(output)


# Block simulations

class Blocks:
    """Copies of each block, held at the operating point, one port excited in each."""

    def __init__(self):
        self.lines = []
        self.prints = []
        self.sweeps = []
        self.names = []

    def source(self, name, node, voltage, excited):
        ac = " ac 1" if excited else ""
        self.lines.append(f"v{name} {node} 0 dc {voltage:.6f}{ac}")

    def bias(self, name, node, voltage):
        """Hold a bias pin at DC only, so that the block's own bypass sets its AC level."""
        self.lines += [f"v{name} {node}_dc 0 dc {voltage:.6f}", f"r{name} {node}_dc {node} {BIAS_HOLD:g} noisy=0"]

    def admittance(self, key, source):
        """Tabulate the admittance seen by a held port, real and imaginary parts."""
        self.prints += [f"let {key}_re = -real(i(v{source}))", f"let {key}_im = -imag(i(v{source}))"]
        self.names += [f"{key}_re", f"{key}_im"]

    def sweep(self, key, source, centre, output_source, input_key=None):
        """A DC sweep of source that writes the output current, and the input current if asked."""
        start = centre - SWEEP_HALF_V
        step = 2 * SWEEP_HALF_V / (SWEEP_POINTS - 1)
        self.sweeps += [f"dc v{source} {start:.6f} {start + 2 * SWEEP_HALF_V + step / 2:.6f} {step:.6g}",
                        f"let current = -i(v{output_source})",
                        f"wrdata {{directory}}/{key}.txt current"]
        if input_key:
            self.sweeps += [f"let current = -i(v{source})", f"wrdata {{directory}}/{input_key}.txt current"]

    def band(self, table):
        """Control lines of the band sweep that writes every admittance to table."""
        return BAND_SWEEP.format(points=FIT_POINTS, low=BAND_LOW_HZ, high=BAND_HIGH_HZ,
                                 prints="\n".join(self.prints), table=table, vectors=" ".join(self.names))


def read_table(path, names, frequencies=FIT_FREQUENCIES):
    """Columns of a wrdata table with one frequency scale and a header, by name.

    Complex values come back for names given as key_re and key_im pairs.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "frequency":
        raise MeasurementError(f"{path.name}: no header with a frequency column")
    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path.name}: a column is named twice")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path.name}: no column {missing[0]} ({len(missing)} missing)")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path.name}: not numeric ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: NaN or infinite entries")
    if data.shape[0] != len(frequencies) or np.any(np.abs(data[:, 0] - frequencies) > FREQUENCY_TOLERANCE_HZ):
        raise MeasurementError(f"{path.name}: {data.shape[0]} frequencies, not the {len(frequencies)} expected")

    columns = {name: data[:, header.index(name)] for name in names}
    values = {}
    for name in names:
        key, part = name.rsplit("_", 1) if name.endswith(("_re", "_im")) else (name, None)
        if part is None:
            values[name] = columns[name]
        elif part == "re":
            if f"{key}_im" not in columns:
                raise MeasurementError(f"{path.name}: {key} has no imaginary part")
            values[key] = columns[name] + 1j * columns[f"{key}_im"]
    return values


def block_deck(op, capacitors, protection):
    blocks = Blocks()
    hg = {key: op[f"op_hg_{key}"] for key in OP_NODES}
    lg = {key: op[f"op_lg_{key}"] for key in OP_NODES}

    # CG: source, drain, and a source sweep
    for copy, excited in (("cg_s", "s"), ("cg_d", "d"), ("cg_dc", None)):
        blocks.source(f"{copy}_s", f"{copy}_s", hg["s1"], excited == "s")
        blocks.source(f"{copy}_d", f"{copy}_d", hg["x"], excited == "d")
        blocks.bias(f"{copy}_g", f"{copy}_g", hg["vbcg"])
        blocks.lines.append(f"x{copy} {copy}_d {copy}_gate {copy}_gate {copy}_g {copy}_s 0 lna_cg")
    for port in ("s", "d"):
        blocks.admittance(f"cg_{port}s", f"cg_s_{port}")
        blocks.admittance(f"cg_{port}d", f"cg_d_{port}")
    blocks.sweep("cg_sweep", "cg_dc_s", hg["s1"], "cg_dc_d")

    # CS at both currents: gate, drain, source, and a gate sweep
    for label, bias in (("hg", hg), ("lg", lg)):
        for copy, excited in ((f"cs_{label}_g", "g"), (f"cs_{label}_y", "y"),
                              (f"cs_{label}_s", "s"), (f"cs_{label}_dc", None)):
            blocks.source(f"{copy}_g", f"{copy}_g", bias["g2"], excited == "g")
            blocks.source(f"{copy}_y", f"{copy}_y", bias["y"], excited == "y")
            blocks.source(f"{copy}_s", f"{copy}_s", bias["s2"], excited == "s")
            blocks.source(f"{copy}_b", f"{copy}_b", bias["vbcs"], False)
            blocks.bias(f"{copy}_c", f"{copy}_c", bias["vcasc"])
            blocks.lines += cascode_bypass(copy, capacitors)
            blocks.source(f"{copy}_v", f"{copy}_v", bias["vdd"], False)
            blocks.lines.append(f"x{copy} {copy}_y {copy}_g {copy}_s {copy}_b {copy}_c {copy}_v 0 lna_cs")
        for port in ("g", "y", "s"):
            for excited in ("g", "y", "s"):
                blocks.admittance(f"cs_{label}_{port}{excited}", f"cs_{label}_{excited}_{port}")
        blocks.sweep(f"cs_{label}_sweep", f"cs_{label}_dc_g", bias["g2"], f"cs_{label}_dc_y",
                     f"cs_{label}_gate")

    # follower: gate, output, and a gate sweep
    for copy, excited in (("sf_g", "g"), ("sf_o", "o"), ("sf_dc", None)):
        blocks.source(f"{copy}_g", f"{copy}_g", hg["y"], excited == "g")
        blocks.source(f"{copy}_o", f"{copy}_o", hg["outi"], excited == "o")
        blocks.source(f"{copy}_b", f"{copy}_b", hg["vbsf"], False)
        blocks.source(f"{copy}_v", f"{copy}_v", hg["vdd"], False)
        blocks.lines.append(f"x{copy} {copy}_g {copy}_o {copy}_b {copy}_v 0 lna_sf")
    for port in ("g", "o"):
        for excited in ("g", "o"):
            blocks.admittance(f"sf_{port}{excited}", f"sf_{excited}_{port}")
    blocks.sweep("sf_sweep", "sf_dc_g", hg["y"], "sf_dc_o")

    # gain switch in both states
    for label, bias, gain in (("hg", hg, hg["vdd"]), ("lg", lg, 0.0)):
        copy = f"gsw_{label}"
        blocks.source(f"{copy}_x", f"{copy}_x", bias["x"], True)
        blocks.source(f"{copy}_gain", f"{copy}_gain", gain, False)
        blocks.source(f"{copy}_v", f"{copy}_v", bias["vdd"], False)
        blocks.lines.append(f"x{copy} {copy}_x {copy}_gain {copy}_v 0 lna_gsw")
        blocks.admittance(f"gsw_{label}", f"{copy}_x")

    capacitor_copies(blocks, capacitors)
    protection_copy(blocks, protection, hg["rfin"], hg["vdd"])
    return blocks


def cascode_bypass(copy, capacitors):
    """The core's bypass units on a CS copy's cascode gate, which lna_cs ties to VDD itself."""
    lines = []
    for unit, nodes, parameters in capacitors["cbyp_casc"]:
        if nodes[0] == "vcasc":
            lines.append(f"x{copy}_{unit} {copy}_c 0 cap_cmim {parameter_text(parameters)}")
        elif nodes[1] == "vcasc":
            lines.append(f"x{copy}_{unit} 0 {copy}_c cap_cmim {parameter_text(parameters)}")
        else:
            raise MeasurementError(f"{unit} does not sit on VCASC")
    return lines


def noise_deck(op, directory, capacitors):
    """Copies of the CG, the CS in both ranges and the follower, each with its
    output held through the probe resistor, and the noise runs that read them."""
    hg = {key: op[f"op_hg_{key}"] for key in OP_NODES}
    lg = {key: op[f"op_lg_{key}"] for key in OP_NODES}
    copies = []
    runs = []

    def hold(name, voltage):
        copies.append(f"v{name} {name} 0 dc {voltage:.6f}")

    def probe(copy, voltage):
        copies.append(f"v{copy}_probe {copy}_hold 0 dc {voltage:.6f} ac 1")
        copies.append(f"r{copy}_probe {copy}_hold {copy}_out {PROBE_RESISTANCE:g} noisy=0")
        output = (directory / f"{copy}.txt").resolve()
        runs.append(f"noise v({copy}_out) v{copy}_probe lin {FIT_POINTS} {BAND_LOW_HZ} {BAND_HIGH_HZ}\n"
                    f"setplot previous\nwrdata {output} onoise_spectrum")

    hold("cgn_s", hg["s1"])
    copies += [f"vcgn_g cgn_g_dc 0 dc {hg['vbcg']:.6f}", f"rcgn_g cgn_g_dc cgn_g {BIAS_HOLD:g} noisy=0"]
    probe("cgn", hg["x"])
    copies.append("xcgn cgn_out cgn_gate cgn_gate cgn_g cgn_s 0 lna_cg")
    for label, bias in (("hg", hg), ("lg", lg)):
        copy = f"csn_{label}"
        for pin, key in (("g", "g2"), ("s", "s2"), ("b", "vbcs"), ("v", "vdd")):
            hold(f"{copy}_{pin}", bias[key])
        copies += [f"v{copy}_c {copy}_c_dc 0 dc {bias['vcasc']:.6f}",
                   f"r{copy}_c {copy}_c_dc {copy}_c {BIAS_HOLD:g} noisy=0", *cascode_bypass(copy, capacitors)]
        probe(copy, bias["y"])
        copies.append(f"x{copy} {copy}_out {copy}_g {copy}_s {copy}_b {copy}_c {copy}_v 0 lna_cs")
    for pin, key in (("g", "y"), ("b", "vbsf"), ("v", "vdd")):
        hold(f"sfn_{pin}", hg[key])
    probe("sfn", hg["outi"])
    copies.append("xsfn sfn_g sfn_out sfn_b sfn_v 0 lna_sf")
    return "\n".join(copies), "\n".join(runs)


def noise_current(path, output_admittance):
    """Short-circuit noise current density (A^2/Hz) of a stage over the band, from the
    probe's voltage with the stage's own output admittance taken out."""
    voltage = read_table(path, ["onoise_spectrum"])["onoise_spectrum"]
    if np.any(voltage <= 0):
        raise MeasurementError(f"{Path(path).name}: no noise")
    return voltage ** 2 * np.abs(1 + PROBE_RESISTANCE * output_admittance) ** 2 / PROBE_RESISTANCE ** 2


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.M | re.I)
    if match is None:
        raise MeasurementError(f"{Path(header).name} sets no .temp")
    return si_value(match.group(1)) + 273.15


def noise_fit(directory, values, parameters, temperature):
    """Channel noise of each stage over 4kT gm, averaged over the band.

    The CS probe also carries the noise of Rd2, which the model holds apart,
    and sees the channel noise through the cascode's delay.
    """
    kt4 = 4 * BOLTZMANN * temperature
    omega = fit_omega()
    gammas = {}
    cg = noise_current(directory / "cgn.txt", values["cg_dd"])
    gammas["gamma_cg"] = float(np.mean(cg)) / (kt4 * parameters["hg"]["gm_cg"])
    sf = noise_current(directory / "sfn.txt", values["sf_oo"])
    gammas["gamma_sf"] = float(np.mean(sf)) / (kt4 * parameters["hg"]["gm_sf"])
    for label in ("hg", "lg"):
        cs = parameters[label]
        current = noise_current(directory / f"csn_{label}.txt", values[f"cs_{label}_yy"])
        channel = (current - kt4 / cs["r_d2"]) * np.abs(1 + 1j * omega * cs["tau_cs"]) ** 2
        gammas[f"gamma_cs_{label}"] = float(np.mean(channel)) / (kt4 * cs["gm_cs"])
    if not all(value > 0 and math.isfinite(value) for value in gammas.values()):
        raise MeasurementError(f"a stage's channel noise is not positive: {gammas}")
    return gammas


def capacitor_copies(blocks, capacitors):
    """Each coupling capacitor with all its units in parallel, each plate excited."""
    for name in CAPACITORS:
        units = capacitors[name]
        first = units[0][1]
        for plate in ("a", "b"):
            copy = f"{name}_{plate}"
            blocks.source(f"{copy}_a", f"{copy}_a", 0.0, plate == "a")
            blocks.source(f"{copy}_b", f"{copy}_b", 0.0, plate == "b")
            for unit, nodes, parameters in units:
                ends = f"{copy}_a {copy}_b" if nodes == first else f"{copy}_b {copy}_a"
                blocks.lines.append(f"x{copy}_{unit} {ends} cap_cmim {parameter_text(parameters)}")
        blocks.admittance(f"{name}_aa", f"{name}_a_a")
        blocks.admittance(f"{name}_ba", f"{name}_a_b")
        blocks.admittance(f"{name}_bb", f"{name}_b_b")


def protection_copy(blocks, protection, pad_bias, supply):
    """The ESD cells at the pad's bias, the supplies held."""
    if not protection:
        return
    blocks.source("esd_pad", "esd_pad", pad_bias, True)
    blocks.source("esd_vdd", "esd_vdd", supply, False)
    pins = {"rfin": "esd_pad", "vdd": "esd_vdd", "vss": "0"}
    for unit, nodes, subcircuit, parameters in protection:
        blocks.lines.append(f"x{unit} {' '.join(pins[node] for node in nodes)} {subcircuit} "
                            f"{parameter_text(parameters)}".rstrip())
    blocks.admittance("esd", "esd_pad")


def pi_network(values, name):
    """Series capacitance and the capacitance of each plate to ground."""
    series = -capacitance_fit(values[f"{name}_ba"])
    return (series, capacitance_fit(values[f"{name}_aa"]) - series,
            capacitance_fit(values[f"{name}_bb"]) - series)


def protection_capacitance(values, protection):
    return capacitance_fit(values["esd"]) if protection else 0.0


def cubic_fit(path, centre, sign):
    """Linear, square and cubic terms of the output current around the bias."""
    waveform = twotone.read_waveform(path)
    control = sign * (waveform[0] - centre)
    current = waveform[1]
    if control.size != SWEEP_POINTS:
        raise MeasurementError(f"{path.name}: {control.size} sweep points, expected {SWEEP_POINTS}")
    coefficients = np.polynomial.polynomial.polyfit(control, current, FIT_ORDER)
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


# Least-squares fits over the band

def fit_omega(frequencies=FIT_FREQUENCIES):
    return 2 * np.pi * np.asarray(frequencies, dtype=float)


def capacitance_fit(admittance, frequencies=FIT_FREQUENCIES):
    """Capacitance whose susceptance best matches the admittance's over the band."""
    omega = fit_omega(frequencies)
    return float(np.sum(omega * np.imag(admittance)) / np.sum(omega ** 2))


def linear_fit(entries, columns, names, frequencies=FIT_FREQUENCIES):
    """Element values of a block whose admittances are linear in them, by least squares.

    columns maps each measured admittance to the elements in it, each with its
    kind ("g" a conductance, "c" a capacitance, times j omega) and sign. Every
    entry is weighted by its own size over the band, so that small ones count too.
    """
    omega = fit_omega(frequencies)
    rows = []
    targets = []
    for key, coefficients in columns.items():
        measured = np.asarray(entries[key], dtype=complex)
        weight = 1 / max(np.sqrt(np.mean(np.abs(measured) ** 2)), 1e-12)
        row = np.zeros((omega.size, len(names)), dtype=complex)
        for name, coefficient in coefficients.items():
            kind, sign = coefficient
            row[:, names.index(name)] = sign * (1j * omega if kind == "c" else 1.0)
        rows.append(row * weight)
        targets.append(measured * weight)
    matrix = np.vstack(rows)
    target = np.concatenate(targets)
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return dict(zip(names, solution.tolist()))


def series_rc_fit(admittance, frequencies=FIT_FREQUENCIES):
    """Series resistance and capacitance, and a capacitance beside them, fitted to a one-port.

    The fit works in ohms and femtofarads, since its numerical derivatives take
    steps near 1e-8 around a value of zero.
    """
    omega = fit_omega(frequencies)
    admittance = np.asarray(admittance, dtype=complex)
    middle = omega.size // 2
    impedance = 1 / admittance[middle]
    start = [max(impedance.real, 1e-3), max(-1e15 / (omega[middle] * impedance.imag), 1e-3), 0.0]
    scale = np.sqrt(np.mean(np.abs(admittance) ** 2))

    def error(values):
        resistance, capacitance, shunt = values
        model = 1j * omega * shunt * 1e-15 + 1 / (resistance + 1e15 / (1j * omega * capacitance))
        difference = (model - admittance) / scale
        return np.concatenate([difference.real, difference.imag])

    result = scipy.optimize.least_squares(error, start, bounds=([1e-6, 1e-6, -np.inf], np.inf))
    resistance, capacitance, shunt = result.x
    return float(resistance), 1e-15 * float(capacitance), 1e-15 * float(shunt)


def cs_fit(y, omega, r_gb):
    """CS elements, each read at every frequency of the band and averaged.

    The gate impedance gives the gate resistance and total capacitance, and the
    divider that they form refers the other admittances to the inner gate. The
    channel current is read at the source, and the cascode delays it on its way
    to Y.
    """
    z_gate = 1 / (y["gg"] - 1 / r_gb)
    rg = z_gate.real
    c_total = -1 / (omega * z_gate.imag)
    divider = 1 + 1j * omega * c_total * rg
    cgy = -(y["gy"] * divider).imag / omega
    cgs = -(y["gs"] * divider).imag / omega
    channel = -y["sg"] * divider - 1j * omega * cgs
    delay = (channel / (y["yg"] * divider + 1j * omega * cgy)).imag / omega
    inner = 1j * omega * cgs * rg / divider
    gmb = (channel * (inner - 1) - (y["ys"] + 1j * omega * cgy * inner) * (1 + 1j * omega * delay)).real
    source = y["ss"] - channel * (1 - inner) - gmb - 1j * omega * cgs * (1 - inner)
    return {name: float(np.mean(value)) for name, value in {
        "rg_cs": rg, "cgs_cs": cgs, "cgy_cs": cgy, "cgb_cs": c_total - cgs - cgy,
        "gm_cs": channel.real, "cm_cs": channel.imag / omega, "gmb_cs": gmb, "tau_cs": delay,
        "r_d2": 1 / y["yy"].real, "c_y_block": y["yy"].imag / omega - cgy,
        "c_s2_block": source.imag / omega}.items()}


# Admittances of the CG (gate on its bypass) and the follower (drain held), each a
# sum of its elements, given as name, capacitive and sign
CG_ENTRIES = {
    "ss": (("gm", False, 1), ("cm", True, 1), ("gds", False, 1), ("cds", True, 1), ("cs", True, 1)),
    "sd": (("gds", False, -1), ("cds", True, -1)),
    "ds": (("gm", False, -1), ("cm", True, -1), ("gds", False, -1), ("cds", True, -1)),
    "dd": (("gds", False, 1), ("cds", True, 1), ("cd", True, 1)),
}
SF_ENTRIES = {
    "gg": (("gin", False, 1), ("cgs", True, 1), ("cg", True, 1)),
    "go": (("cgs", True, -1),),
    "og": (("gm", False, -1), ("cm", True, -1), ("cgs", True, -1)),
    "oo": (("gm", False, 1), ("cm", True, 1), ("go", False, 1), ("cgs", True, 1), ("co", True, 1)),
}


def block_fit(values, prefix, entries):
    names = sorted({name for terms in entries.values() for name, _, _ in terms})
    columns = {f"{prefix}_{key}": {name: ("c" if capacitive else "g", sign) for name, capacitive, sign in terms}
               for key, terms in entries.items()}
    return linear_fit(values, columns, names)


def gate_bias_resistance(path, centre):
    """Gate bias resistor from the slope of the gate current in the CS sweep."""
    voltage, current = twotone.read_waveform(path)
    if voltage.size != SWEEP_POINTS:
        raise MeasurementError(f"{path.name}: {voltage.size} sweep points, expected {SWEEP_POINTS}")
    slope = np.polynomial.polynomial.polyfit(voltage - centre, current, 1)[1]
    if slope <= 0:
        raise MeasurementError(f"{path.name}: the gate draws no current through its bias resistor")
    return 1 / slope


def fit(values, directory, op, coils, loads, protection):
    """Model parameters of each range from the block admittances over the band and the sweeps.

    loads holds the capacitance to ground at each core node that no block
    simulation carries: wiring and the substrate capacitance of the coil ends.
    """
    hg = {key: op[f"op_hg_{key}"] for key in OP_NODES}
    lg = {key: op[f"op_lg_{key}"] for key in OP_NODES}
    omega = fit_omega()
    common = {}
    report = {}

    # coils
    for key, ladder in coils.items():
        common["r_d2s" if key == "d2" else f"r_{key}"] = ladder["r"]
        common[f"l_{key}"] = ladder["l"]
        for rung in ("skin1", "skin2"):
            common[f"l{rung}_{key}"] = ladder[f"l{rung}"]
            common[f"f{rung}_{key}"] = ladder[f"f{rung}"]

    # CG, gate on its bypass
    cg = block_fit(values, "cg", CG_ENTRIES)
    common.update({"gm_cg": cg["gm"], "cm_cg": cg["cm"], "gds_cg": cg["gds"], "cds_cg": cg["cds"]})
    gm_dc, gm2, gm3 = cubic_fit(directory / "cg_sweep.txt", hg["s1"], -1.0)
    common["gm2_cg"] = gm2
    common["gm3_cg"] = gm3
    report["gm_cg_ms"] = 1e3 * common["gm_cg"]
    report["gm_cg_output_ms"] = 1e3 * float(np.mean(-values["cg_ds"].real - cg["gds"]))
    report["gm_cg_dc_ms"] = 1e3 * gm_dc

    # CS in both ranges
    ranges = {}
    for label, bias in (("hg", hg), ("lg", lg)):
        y = {key: values[f"cs_{label}_{key}"] for key in ("gg", "yg", "sg", "gy", "yy", "sy", "gs", "ys", "ss")}
        r_gb = gate_bias_resistance(directory / f"cs_{label}_gate.txt", bias["g2"])
        ranges[label] = {**cs_fit(y, omega, r_gb), "r_gb": r_gb}
        gm_dc, gm2, gm3 = cubic_fit(directory / f"cs_{label}_sweep.txt", bias["g2"], 1.0)
        ranges[label].update({"gm2_cs": gm2, "gm3_cs": gm3})
        report[f"gm_cs_{label}_ms"] = 1e3 * ranges[label]["gm_cs"]
        report[f"gm_cs_{label}_dc_ms"] = 1e3 * gm_dc

    # follower, drain held
    sf = block_fit(values, "sf", SF_ENTRIES)
    common.update({"cgs_sf": sf["cgs"], "gin_sf": max(sf["gin"], 0.0), "gm_sf": sf["gm"], "cm_sf": sf["cm"],
                   "go_sf": sf["go"]})
    gm_dc, gm2, gm3 = cubic_fit(directory / "sf_sweep.txt", hg["y"], 1.0)
    common["gm2_sf"] = -gm2
    common["gm3_sf"] = -gm3
    report["sf_gain"] = sf["gm"] / (sf["gm"] + sf["go"])
    report["sf_rout_ohm"] = 1 / (sf["gm"] + sf["go"])

    # coupling capacitors as pi networks
    plates = {}
    ports = {}
    for name in CAPACITORS:
        series, plate_a, plate_b = pi_network(values, name)
        plates[name] = (plate_a, plate_b)
        if name == "cblock":
            ports["c_block"] = series
        elif name in ("cc", "cout"):
            common["c_cc" if name == "cc" else "c_out"] = series
    c_esd = protection_capacitance(values, protection)
    ports["c_pad"] = PIN_CAPACITANCE + c_esd + plates["cblock"][0] + loads.get("rfin", 0.0)
    report["c_esd_ff"] = 1e15 * c_esd

    # node capacitance: stage, coil ends and wiring
    common["c_rfin"] = cg["cs"] + plates["cblock"][1] + loads.get("s1", 0.0)
    common["c_xc"] = plates["cc"][1] + loads.get("xc", 0.0)
    common["c_g2"] = loads.get("g2", 0.0)
    common["c_outi"] = sf["co"] + plates["cout"][0] + loads.get("outi", 0.0)
    common["c_rfout"] = plates["cout"][1] + loads.get("rfout", 0.0)

    # on-chip supply: decoupling and coil ends, fed through the bench's package
    common["c_vdd"] = pi_network(values, "cdec")[0] + plates["cdec"][0] + loads.get("vdd", 0.0)
    common["r_supply"] = SUPPLY_RESISTANCE
    common["l_supply"] = SUPPLY_INDUCTANCE

    parameters = {}
    for label in ("hg", "lg"):
        r_sh, c_sh, c_beside = series_rc_fit(values[f"gsw_{label}"])
        cs = dict(ranges[label])
        c_s2 = cs.pop("c_s2_block") + loads.get("s2", 0.0)
        c_y = cs.pop("c_y_block") + sf["cg"] + loads.get("y", 0.0)
        c_x = cg["cd"] + c_beside + plates["cc"][0] + loads.get("x", 0.0)
        parameters[label] = {**common, **cs, "c_s2": c_s2, "c_y": c_y, "c_x": c_x, "r_sh": r_sh, "c_sh": c_sh}
        report[f"rsh_{label}_ohm"] = r_sh
    return parameters, ports, report


# Comparison over the band

def band_error_db(reference, model):
    """Largest difference of magnitude in dB between two complex responses on one grid."""
    reference, model = _responses(reference, model)
    return float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(reference)))))


def phase_error_deg(reference, model):
    """Largest difference of phase in degrees, wrapped into -180 to 180, between two complex responses."""
    reference, model = _responses(reference, model)
    return float(np.max(np.abs(np.degrees(np.angle(model / reference)))))


def _responses(reference, model):
    reference = np.asarray(reference, dtype=complex)
    model = np.asarray(model, dtype=complex)
    if reference.ndim != 1 or reference.shape != model.shape or reference.size == 0:
        raise MeasurementError("the responses must be one-dimensional, equally long and not empty")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise MeasurementError("a response holds values that are not finite")
    if np.any(reference == 0) or np.any(model == 0):
        raise MeasurementError("a response is zero, so it has no level in dB or phase")
    return reference, model


def band_figures(transistors, model):
    """S21 and S11 errors of the model over the band, each range and the worse of the two."""
    lines = []
    for name in ("s21", "s11"):
        errors = {label: band_error_db(transistors[f"{name}_{label}"], model[f"{name}_{label}"])
                  for label in ("hg", "lg")}
        lines.append(cli.figure(f"{name}_band_error_db", max(errors.values())))
        lines += [cli.figure(f"{name}_band_error_{label}_db", error) for label, error in errors.items()]
    phase = max(phase_error_deg(transistors[f"s21_{label}"], model[f"s21_{label}"]) for label in ("hg", "lg"))
    lines.append(cli.figure("s21_phase_error_deg", phase))
    return lines


def model_noise(directory, parameters, ports):
    output = (directory / "model_noise.txt").resolve()
    deck = MODEL_NOISE_DECK.format(params_hg=model_line(parameters["hg"]), osdi=OSDI, noise=noise_sweep(output),
                                   **ports)
    run_ngspice(directory, "model_noise", deck)
    return band_noise_figure(output)


def noise_figures(transistors, model):
    lines = []
    for key in NOISE_POINTS:
        lines += [cli.figure(f"nf_error_{key}_db", model[key] - transistors[key]),
                  cli.figure(f"nf_model_{key}_db", model[key]),
                  cli.figure(f"nf_transistor_{key}_db", transistors[key])]
    return lines


def model_line(parameters):
    return " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))


def write_parameters(directory, parameters, ports):
    """Each range's parameters as a list and as a SPICE include, with the port parts
    that the model expects in front of it."""
    for label in ("hg", "lg"):
        (directory / f"model_{label}.txt").write_text(
            "\n".join(f"{key} = {value:.6g}" for key, value in sorted(parameters[label].items())) + "\n")
        names = sorted(parameters[label])
        rows = [" ".join(f"{key}={parameters[label][key]:.6g}" for key in names[start:start + 6])
                for start in range(0, len(names), 6)]
        (directory / f"model_{label}.inc").write_text(
            f"* LNA model, {RANGE_NAMES[label]} range, fitted by the model bench\n"
            f".param lna_c_block={ports['c_block']:.6g} lna_c_pad={ports['c_pad']:.6g}\n"
            f".model lna_{label} lna_model\n" + "".join(f"+ {row}\n" for row in rows))


# Two-tone

def emf_amplitude(level_dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * twotone.LOAD_RESISTANCE * 1e-3 * 10 ** (level_dbm / 10))


def two_tone_products(path, step):
    time, signal = twotone.read_waveform(path)
    intermods = twotone.products(*TONES)
    amplitudes = twotone.tone_amplitudes(time, signal, [*TONES, *intermods], SETTLE, WINDOW, step)
    return amplitudes[:2], amplitudes[2:]


def two_tone_figures(results, prefix):
    """IIP3 at the first level and the IM3 slope between the two."""
    (level, fundamentals, intermods) = results[0]
    iip3 = twotone.input_ip3_dbm(level, fundamentals, intermods)
    slope = twotone.im3_slope([item[0] for item in results],
                              [twotone.dbm(max(item[2])) for item in results])
    gain = twotone.dbm(math.sqrt(fundamentals[0] * fundamentals[1])) - level
    return [cli.figure(f"{prefix}iip3_lg_dbm", iip3), cli.figure(f"{prefix}im3_slope", slope),
            cli.figure(f"{prefix}two_tone_gain_lg_db", gain)]


def model_two_tone(directory, parameters, ports):
    results = []
    for level in LEVELS_DBM:
        name = f"model_two_tone_{-level:g}dbm"
        deck = MODEL_TWO_TONE_DECK.format(
            params_lg=model_line(parameters["lg"]), osdi=OSDI, **ports, amplitude=emf_amplitude(level),
            first=TONES[0], second=TONES[1], step=MODEL_STEP, stop=SETTLE + WINDOW,
            output=(directory / f"{name}.txt").resolve())
        run_ngspice(directory, name, deck)
        results.append((level, *two_tone_products(directory / f"{name}.txt", MODEL_STEP)))
    return two_tone_figures(results, "")


def transistor_two_tone(directory, header, netlist):
    """The same two-tone on the transistors, low-gain range. Not part of the sign-off run.

    Both levels run at once, one ngspice each, since each takes tens of minutes.
    """
    names = {level: f"transistor_two_tone_{-level:g}dbm" for level in LEVELS_DBM}

    def simulate(level):
        deck = TWO_TONE_DECK.format(
            header=header, netlist=netlist, top=TOP, bench=BENCH, amplitude=emf_amplitude(level),
            first=TONES[0], second=TONES[1], step=TRANSISTOR_STEP, stop=SETTLE + WINDOW,
            output=(directory / f"{names[level]}.txt").resolve())
        run_ngspice(directory, names[level], deck)

    with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
        list(pool.map(simulate, LEVELS_DBM))
    results = [(level, *two_tone_products(directory / f"{names[level]}.txt", TRANSISTOR_STEP))
               for level in LEVELS_DBM]
    return two_tone_figures(results, "transistor_")


# Entry

def measure(directory, header, netlist):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing, run make model")
    wires, capacitors, protection = core_parts(CORE.read_text())
    coils, substrate = coil_values(directory, header, TOP.read_text())
    loads = dict(wires)
    for node, capacitance in substrate.items():
        loads[node] = loads.get(node, 0.0) + capacitance
    op, transistor_band, transistor_noise = transistor_reference(directory, header, netlist)

    blocks = block_deck(op, capacitors, protection)
    table = (directory / "blocks.txt").resolve()
    sweeps = "\n".join(blocks.sweeps).format(directory=directory.resolve())
    deck = BLOCK_DECK.format(header=header, netlist=netlist, blocks="\n".join(blocks.lines),
                             band=blocks.band(table) + "\n" + sweeps)
    run_ngspice(directory, "blocks", deck)
    values = read_table(table, blocks.names)
    copies, runs = noise_deck(op, directory, capacitors)
    run_ngspice(directory, "noise_blocks", NOISE_DECK.format(header=header, netlist=netlist, copies=copies,
                                                             runs=runs))
    parameters, port_parts, report = fit(values, directory, op, coils, loads, protection)
    gammas = noise_fit(directory, values, parameters, header_temperature(header))
    for label in ("hg", "lg"):
        parameters[label].update({"gamma_cg": gammas["gamma_cg"], "gamma_sf": gammas["gamma_sf"],
                                  "gamma_cs": gammas[f"gamma_cs_{label}"]})
    report.update(gammas)
    write_parameters(directory, parameters, port_parts)

    ports = "\n".join(MODEL_PORTS.format(label=label, input=2 * index + 1, output=2 * index + 2,
                                          drive=1 - index, **port_parts)
                       for index, label in enumerate(("hg", "lg")))
    table = (directory / "model_sp.txt").resolve()
    band, names = s_table(table, {"hg": (1, 2), "lg": (3, 4)})
    deck = MODEL_DECK.format(params_hg=model_line(parameters["hg"]),
                             params_lg=model_line(parameters["lg"]), osdi=OSDI, ports=ports,
                             band="\n".join(band))
    model = echoed(run_ngspice(directory, "model_sp", deck), ["model_s21_hg", "model_s21_lg"])
    model_band = read_table(table, names, COMPARE_FREQUENCIES)
    errors = {label: model[f"model_s21_{label}"] - op[f"transistor_s21_{label}"] for label in ("hg", "lg")}

    lines = [cli.figure("s21_error_db", max(abs(error) for error in errors.values()))]
    for label in ("hg", "lg"):
        lines += [cli.figure(f"s21_model_{label}_db", model[f"model_s21_{label}"]),
                  cli.figure(f"s21_transistor_{label}_db", op[f"transistor_s21_{label}"])]
    lines += band_figures(transistor_band, model_band)
    lines += noise_figures(transistor_noise, model_noise(directory, parameters, port_parts))
    lines += model_two_tone(directory, parameters, port_parts)
    lines += [cli.figure(key, value) for key, value in report.items() if math.isfinite(value)]
    lines += compression.model_figures(directory, parameters, port_parts)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.model", description=__doc__)
    parser.add_argument("--transistor-two-tone", action="store_true",
                        help="run only the transistor two-tone, low-gain range")
    arguments = parser.parse_args(argv)

    def work(environment):
        if arguments.transistor_two_tone:
            return transistor_two_tone(environment["directory"], environment["header"],
                                       environment["netlist"])
        return measure(environment["directory"], environment["header"], environment["netlist"])

    return cli.command("lna.model", work)

if __name__ == "__main__":
    sys.exit(main())
