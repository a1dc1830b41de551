"""Saturation margin (vds less vdsat) of every conducting MOS in the LNA, high-gain range."""

import re
import sys
from pathlib import Path

from . import cli
from .rf import MeasurementError
from .spice import run_ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
CORE = REPOSITORY / "netlist" / "lna_core.spice"
TOP = REPOSITORY / "netlist" / "lna_top.spice"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Under this drain current a device is an open switch, an idle inverter or a dummy
CONDUCTING_A = 0.2e-6

# 370 ns after the PD release: past the CS current's 95 % wake-up at tt, but
# at ss_cold the CS current is still rising then
SETTLE_NS = 520

DECK = """\
LNA saturation margins after power-down release, high-gain range

* The corner's header comes last, so that its parameters override the
* defaults in the netlists (ngspice keeps the last .param of a name).
.include {netlist}
.include {top}
.include {header}

vsup vbat 0 pwl(0 0 1n {{vdd}})
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
iref 0 iref 100u
vgain gain_drive 0 pwl(0 0 1n {{vdd}})
rgain gain_drive gain 1k
vpd pd_drive 0 pwl(0 0 1n {{vdd}} 150n {{vdd}} 150.2n 0)
rpd pd_drive pd 1k

xdut rfin rfout iref gain pd vdd 0 lna_top

rsrc rfin 0 50
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

.control
save vdd
tran 0.5n {settle}n
{shows}
.endc
.end
"""


def subcircuits(text):
    """Map each subcircuit name to its instance lines (name, nets, model)."""
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", "**.subckt"):
            current = words[1].lower()
            cells[current] = []
        elif keyword in (".ends", "**.ends"):
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if positional:
                cells[current].append((words[0].lower(), positional[:-1], positional[-1].lower()))
    return cells


def devices(netlist_text):
    """Full ngspice names of the leaf MOS devices, with drain, gate and source nets."""
    leaves = subcircuits(netlist_text)
    core = subcircuits(CORE.read_text())["lna_core"]
    found = []
    for instance, _, cell in core:
        for name, nets, model in leaves.get(cell, []):
            if model in MODELS and len(nets) == 4:
                path = f"n.xdut.xcore.{instance}.{name}.n{model}"
                found.append((path, f"{instance}.{name}", nets[:3]))
    if not found:
        raise MeasurementError("no sg13_lv MOS found in the leaf netlists")
    return found


def parse_show(text, names):
    """Read the vsat and ids of each device from the marked `show` blocks."""
    values = {}
    blocks = re.split(r"^headroom device (\S+)\s*$", text, flags=re.M)
    for index in range(1, len(blocks), 2):
        name = blocks[index]
        block = blocks[index + 1]
        entry = {}
        for parameter in ("vsat", "ids"):
            match = re.search(rf"^\s*{parameter}\s+(\S+)\s*$", block, flags=re.M)
            if match is None:
                raise MeasurementError(f"no {parameter} printed for {name}")
            try:
                entry[parameter] = float(match.group(1))
            except ValueError as error:
                raise MeasurementError(f"{parameter} of {name} unreadable: {match.group(1)}") from error
        values[name] = entry
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no operating point for {len(missing)} devices, first {missing[0]}")
    return values


def worst_margin(found, values):
    """Smallest margin among conducting devices, with the device it belongs to."""
    conducting = [(values[path]["vsat"], label, nets) for path, label, nets in found
                  if abs(values[path]["ids"]) >= CONDUCTING_A]
    if not conducting:
        raise MeasurementError("no device conducts, the bias never started")
    return min(conducting, key=lambda item: item[0]), len(conducting)


def run(directory, header, netlist):
    found = devices(Path(netlist).read_text())
    shows = "\n".join(f"echo headroom device {path}\nshow {path} : vsat ids vds vdss vgs" for path, _, _ in found)
    deck_text = DECK.format(header=header, netlist=netlist, top=TOP, settle=SETTLE_NS, shows=shows)
    log = run_ngspice(directory, "headroom", deck_text)
    return found, parse_show(log, [path for path, _, _ in found])


def measure(found, values):
    (margin, label, nets), count = worst_margin(found, values)
    stage = {}
    for path, label_, _ in found:
        instance = label_.split(".")[0]
        if abs(values[path]["ids"]) >= CONDUCTING_A:
            stage[instance] = min(stage.get(instance, 1e9), values[path]["vsat"])
    lines = [cli.figure("margin_min_mv", 1e3 * margin)]
    lines += [cli.figure(f"margin_{instance[1:]}_mv", 1e3 * value)
              for instance, value in sorted(stage.items())]
    lines.append(f"note: smallest margin in {label} (drain {nets[0]}, gate {nets[1]}, "
                 f"source {nets[2]}) of {count} conducting devices")
    return lines


def main():
    def work(environment):
        found, values = run(environment["directory"], environment["header"], environment["netlist"])
        return measure(found, values)

    return cli.command("lna.headroom", work)


if __name__ == "__main__":
    sys.exit(main())
