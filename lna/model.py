"""Verilog-A model of the LNA, fitted from block simulations and compared with the transistors."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cli, twotone
from .spice import run_ngspice
from .rf import MeasurementError

REPOSITORY = Path(__file__).resolve().parent.parent
CORE = REPOSITORY / "netlist" / "lna_core.spice"
TOP = REPOSITORY / "netlist" / "lna_top.spice"
COIL_LIBRARY = REPOSITORY / "models" / "coils.lib"
OSDI = REPOSITORY / "build" / "lna.osdi"

FREQUENCY = 6e9
OMEGA = 2 * math.pi * FREQUENCY

# coil instances of the top netlist and the model's name for each
COILS = {"xls1": "s1", "xld1": "d1", "xlg2": "g2", "xls2": "s2", "xld2": "d2"}

# core nodes that the model carries, and the supplies it holds at AC ground
MODEL_NODES = {"rfin", "s1", "x", "xc", "g2", "s2", "y", "outi", "rfout"}
SUPPLIES = {"vdd", "vss"}

# capacitors that the model carries, each one or more cap_cmim units in parallel
CAPACITORS = ("cblock", "cc", "cout")

# the kit's ESD cells
PROTECTION = ("diodevdd_", "diodevss_")

# the bench's routing capacitance at the RFIN pad
PIN_CAPACITANCE = 30e-15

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

BENCH = """\
* supply through the package
vsup vbat 0 {{vdd}}
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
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
LNA transistors, operating point and S21 at 6 GHz in both ranges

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
op
ac lin 1 {frequency} {frequency}
{ac_prints}
ac lin 1 1e6 1e6
{bias_prints}
{sweeps}
.endc
.end
"""

PARTS_DECK = """\
LNA parts at 6 GHz, each end excited in turn

.include {library}
.include {header}

{copies}

.control
ac lin 1 {frequency} {frequency}
{prints}
.endc
.end
"""

MODEL_DECK = """\
LNA model, S21 at 6 GHz in both ranges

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
    """Run copies of parts with a library of their models, and read what they echo."""
    deck = PARTS_DECK.format(header=header, library=library, copies="\n".join(blocks.lines),
                             frequency=FREQUENCY, prints="\n".join(blocks.prints))
    return echoed(run_ngspice(directory, name, deck), blocks.names)


def coil_values(directory, header, text, library=COIL_LIBRARY):
    """Series inductance and resistance of each coil at 6 GHz, and its substrate capacitance by node.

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

    series = {}
    substrate = {}
    for key, (plus, minus, _) in coils.items():
        transfer = admittance(values, f"coil_{key}_mp")
        if transfer == 0:
            raise MeasurementError(f"coil {key} passes no current")
        impedance = -1 / transfer
        inductance = impedance.imag / OMEGA
        resistance = impedance.real
        if inductance <= 0 or resistance <= 0:
            raise MeasurementError(f"coil {key}: {inductance:.4g} H and {resistance:.4g} ohm at 6 GHz")
        series[key] = (inductance, resistance)
        for node, own in ((plus, "pp"), (minus, "mm")):
            capacitance = (admittance(values, f"coil_{key}_{own}") + transfer).imag / OMEGA
            substrate[node] = substrate.get(node, 0.0) + capacitance
    return series, substrate


def core_parts(text):
    """Wire loads by node, the units of each coupling capacitor, and the pad protection."""
    wires = {}
    capacitors = {}
    protection = []
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower()
        group = re.fullmatch(r"x(cblock|cc|cout)\d*", name)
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

def transistor_reference(directory, header, netlist):
    ranges = []
    for level, label in ((1, "hg"), (0, "lg")):
        lines = [f"alterparam gain_level={level}", "reset"] if level == 0 else []
        lines.append("op")
        for key, node in OP_NODES.items():
            lines += [f"let op_{key} = v({node})", f'echo "op_{label}_{key} = $&op_{key}"']
        lines += ["sp lin 3 5.9e9 6.1e9", "let s21 = db(S_2_1)", "let s21_centre = s21[1]",
                  f'echo "transistor_s21_{label} = $&s21_centre"']
        ranges.append("\n".join(lines))
    deck = TRANSISTOR_DECK.format(header=header, netlist=netlist, top=TOP, bench=BENCH,
                                  ranges="\n\n".join(ranges))
    log = run_ngspice(directory, "transistors", deck)
    names = [f"op_{label}_{key}" for label in ("hg", "lg") for key in OP_NODES]
    names += ["transistor_s21_hg", "transistor_s21_lg"]
    return echoed(log, names)


# Block simulations

class Blocks:
    """Copies of each block, held at the operating point, one port excited in each."""

    def __init__(self):
        self.lines = []
        self.prints = []
        self.sweeps = []
        self.bias_prints = []
        self.names = []

    def source(self, name, node, voltage, excited):
        ac = " ac 1" if excited else ""
        self.lines.append(f"v{name} {node} 0 dc {voltage:.6f}{ac}")

    def admittance(self, key, source):
        """Echo the admittance seen by a held port, real and imaginary parts."""
        self.prints += [f"let y_re = -real(i(v{source}))", f"let y_im = -imag(i(v{source}))",
                        f'echo "{key}_re = $&y_re"', f'echo "{key}_im = $&y_im"']
        self.names += [f"{key}_re", f"{key}_im"]

    def sweep(self, key, source, centre, output_source):
        start = centre - SWEEP_HALF_V
        step = 2 * SWEEP_HALF_V / (SWEEP_POINTS - 1)
        self.sweeps += [f"dc v{source} {start:.6f} {start + 2 * SWEEP_HALF_V + step / 2:.6f} {step:.6g}",
                        f"let current = -i(v{output_source})",
                        f"wrdata {{directory}}/{key}.txt current"]


def block_deck(op, capacitors, protection):
    blocks = Blocks()
    hg = {key: op[f"op_hg_{key}"] for key in OP_NODES}
    lg = {key: op[f"op_lg_{key}"] for key in OP_NODES}

    # CG: source, drain, and a source sweep
    for copy, excited in (("cg_s", "s"), ("cg_d", "d"), ("cg_dc", None)):
        blocks.source(f"{copy}_s", f"{copy}_s", hg["s1"], excited == "s")
        blocks.source(f"{copy}_d", f"{copy}_d", hg["x"], excited == "d")
        blocks.source(f"{copy}_g", f"{copy}_g", hg["vbcg"], False)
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
            blocks.source(f"{copy}_c", f"{copy}_c", bias["vcasc"], False)
            blocks.source(f"{copy}_v", f"{copy}_v", bias["vdd"], False)
            blocks.lines.append(f"x{copy} {copy}_y {copy}_g {copy}_s {copy}_b {copy}_c {copy}_v 0 lna_cs")
        for port in ("g", "y", "s"):
            for excited in ("g", "y", "s"):
                blocks.admittance(f"cs_{label}_{port}{excited}", f"cs_{label}_{excited}_{port}")
        blocks.bias_prints += [f"let g_bias = -real(i(vcs_{label}_g_g))",
                               f'echo "cs_{label}_bias = $&g_bias"']
        blocks.names.append(f"cs_{label}_bias")
        blocks.sweep(f"cs_{label}_sweep", f"cs_{label}_dc_g", bias["g2"], f"cs_{label}_dc_y")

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
    series = -admittance(values, f"{name}_ba").imag / OMEGA
    return (series, admittance(values, f"{name}_aa").imag / OMEGA - series,
            admittance(values, f"{name}_bb").imag / OMEGA - series)


def protection_capacitance(values, protection):
    return admittance(values, "esd").imag / OMEGA if protection else 0.0


def cubic_fit(path, centre, sign):
    """Linear, square and cubic terms of the output current around the bias."""
    waveform = twotone.read_waveform(path)
    control = sign * (waveform[0] - centre)
    current = waveform[1]
    if control.size != SWEEP_POINTS:
        raise MeasurementError(f"{path.name}: {control.size} sweep points, expected {SWEEP_POINTS}")
    coefficients = np.polynomial.polynomial.polyfit(control, current, FIT_ORDER)
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


def admittance(values, key):
    return complex(values[f"{key}_re"], values[f"{key}_im"])


def fit(values, directory, op, coils, loads, protection):
    """Model parameters of each range from the block admittances and sweeps.

    loads holds the capacitance to ground at each core node that no block
    simulation carries: wiring and the substrate capacitance of the coil ends.
    """
    hg = {key: op[f"op_hg_{key}"] for key in OP_NODES}
    lg = {key: op[f"op_lg_{key}"] for key in OP_NODES}
    common = {}
    report = {}

    # coils
    for key, (inductance, resistance) in coils.items():
        common[f"l_{key}"] = inductance
        common["r_d2s" if key == "d2" else f"r_{key}"] = resistance

    # CG, gate at AC ground: Yss = gm + gds + jwCs, Ysd = -gds, Ydd = gds + jwCd
    y_ss, y_sd, y_ds, y_dd = (admittance(values, f"cg_{key}") for key in ("ss", "sd", "ds", "dd"))
    gds = -y_sd.real
    common["gds_cg"] = gds
    common["gm_cg"] = y_ss.real - gds
    gm_dc, gm2, gm3 = cubic_fit(directory / "cg_sweep.txt", hg["s1"], -1.0)
    common["gm2_cg"] = gm2
    common["gm3_cg"] = gm3
    report["gm_cg_ms"] = 1e3 * common["gm_cg"]
    report["gm_cg_output_ms"] = 1e3 * (-y_ds.real - gds)
    report["gm_cg_dc_ms"] = 1e3 * gm_dc
    c_source = y_ss.imag / OMEGA
    c_drain = y_dd.imag / OMEGA

    # CS: gate resistance and capacitance from the gate impedance, then the
    # transconductance referred to the inner gate
    ranges = {}
    for label, bias in (("hg", hg), ("lg", lg)):
        y = {key: admittance(values, f"cs_{label}_{key}") for key in
             ("gg", "yg", "sg", "gy", "yy", "sy", "gs", "ys", "ss")}
        z_gate = 1 / y["gg"]
        rg = z_gate.real
        c_total = -1 / (OMEGA * z_gate.imag)
        divider = 1 + 1j * OMEGA * c_total * rg
        cgy = -(y["gy"] * divider).imag / OMEGA
        gm = y["yg"] * divider + 1j * OMEGA * cgy
        gm_dc, gm2, gm3 = cubic_fit(directory / f"cs_{label}_sweep.txt", bias["g2"], 1.0)
        cgs = c_total - cgy
        ranges[label] = {
            "rg_cs": rg, "cgs_cs": cgs, "cgy_cs": cgy, "gm_cs": gm.real, "cm_cs": gm.imag / OMEGA,
            "gm2_cs": gm2, "gm3_cs": gm3, "r_d2": 1 / y["yy"].real,
            "r_gb": 1 / values[f"cs_{label}_bias"],
            "c_s2_block": y["ss"].imag / OMEGA - cgs - gm.imag / OMEGA, "c_y_block": y["yy"].imag / OMEGA - cgy,
        }
        report[f"gm_cs_{label}_ms"] = 1e3 * gm.real
        report[f"gm_cs_{label}_dc_ms"] = 1e3 * gm_dc

    # follower: Ygo = -jwCgs, Yog = -(gm + jw cm) - jwCgs, Yoo = gm + jw cm + go + jw(Cgs + Co)
    y_gg, y_go, y_og, y_oo = (admittance(values, f"sf_{key}") for key in ("gg", "go", "og", "oo"))
    cgs_sf = -y_go.imag / OMEGA
    gm_sf = -y_og.real
    cm_sf = -(y_og.imag / OMEGA + cgs_sf)
    common.update({"cgs_sf": cgs_sf, "gin_sf": max(y_gg.real, 0.0), "gm_sf": gm_sf, "cm_sf": cm_sf,
                   "go_sf": y_oo.real - gm_sf})
    gm_dc, gm2, gm3 = cubic_fit(directory / "sf_sweep.txt", hg["y"], 1.0)
    common["gm2_sf"] = -gm2
    common["gm3_sf"] = -gm3
    c_gate_sf = y_gg.imag / OMEGA - cgs_sf
    c_out_sf = (y_oo.imag - OMEGA * cm_sf) / OMEGA - cgs_sf
    report["sf_gain"] = gm_sf / y_oo.real
    report["sf_rout_ohm"] = 1 / y_oo.real

    # coupling capacitors as pi networks
    plates = {}
    ports = {}
    for name in CAPACITORS:
        series, plate_a, plate_b = pi_network(values, name)
        plates[name] = (plate_a, plate_b)
        if name == "cblock":
            ports["c_block"] = series
        else:
            common["c_cc" if name == "cc" else "c_out"] = series
    c_esd = protection_capacitance(values, protection)
    ports["c_pad"] = PIN_CAPACITANCE + c_esd + plates["cblock"][0] + loads.get("rfin", 0.0)
    report["c_esd_ff"] = 1e15 * c_esd

    # node capacitance: stage, coil ends and wiring
    common["c_rfin"] = c_source + plates["cblock"][1] + loads.get("s1", 0.0)
    common["c_xc"] = plates["cc"][1] + loads.get("xc", 0.0)
    common["c_g2"] = loads.get("g2", 0.0)
    common["c_outi"] = c_out_sf + plates["cout"][0] + loads.get("outi", 0.0)
    common["c_rfout"] = plates["cout"][1] + loads.get("rfout", 0.0)

    parameters = {}
    for label in ("hg", "lg"):
        switch = admittance(values, f"gsw_{label}")
        cs = dict(ranges[label])
        c_s2 = cs.pop("c_s2_block") + loads.get("s2", 0.0)
        c_y = cs.pop("c_y_block") + c_gate_sf + loads.get("y", 0.0)
        c_x = c_drain + plates["cc"][0] + loads.get("x", 0.0)
        parameters[label] = {**common, **cs, "c_s2": c_s2, "c_y": c_y, "c_x": c_x,
                             "g_sh": max(switch.real, 0.0), "c_sh": switch.imag / OMEGA}
        report[f"rsh_{label}_ohm"] = 1 / switch.real if switch.real > 0 else float("inf")
    return parameters, ports, report


def model_line(parameters):
    return " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))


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
    op = transistor_reference(directory, header, netlist)

    blocks = block_deck(op, capacitors, protection)
    deck = BLOCK_DECK.format(header=header, netlist=netlist, blocks="\n".join(blocks.lines),
                             frequency=FREQUENCY, ac_prints="\n".join(blocks.prints),
                             bias_prints="\n".join(blocks.bias_prints),
                             sweeps="\n".join(blocks.sweeps).format(directory=directory.resolve()))
    values = echoed(run_ngspice(directory, "blocks", deck), blocks.names)
    parameters, port_parts, report = fit(values, directory, op, coils, loads, protection)
    for label in ("hg", "lg"):
        (directory / f"model_{label}.txt").write_text(
            "\n".join(f"{key} = {value:.6g}" for key, value in sorted(parameters[label].items())) + "\n")

    ports = "\n".join(MODEL_PORTS.format(label=label, input=2 * index + 1, output=2 * index + 2,
                                          drive=1 - index, **port_parts)
                       for index, label in enumerate(("hg", "lg")))
    deck = MODEL_DECK.format(params_hg=model_line(parameters["hg"]),
                             params_lg=model_line(parameters["lg"]), osdi=OSDI, ports=ports)
    model = echoed(run_ngspice(directory, "model_sp", deck), ["model_s21_hg", "model_s21_lg"])
    errors = {label: model[f"model_s21_{label}"] - op[f"transistor_s21_{label}"] for label in ("hg", "lg")}

    lines = [cli.figure("s21_error_db", max(abs(error) for error in errors.values()))]
    for label in ("hg", "lg"):
        lines += [cli.figure(f"s21_model_{label}_db", model[f"model_s21_{label}"]),
                  cli.figure(f"s21_transistor_{label}_db", op[f"transistor_s21_{label}"])]
    lines += model_two_tone(directory, parameters, port_parts)
    lines += [cli.figure(key, value) for key, value in report.items() if math.isfinite(value)]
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
