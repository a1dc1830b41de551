"""Interstage tanks with the interstage cut at Cc: both resonances and the split peaks."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import cli
from .readers import read_wrdata
from .rf import MeasurementError
from .spice import run_ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
CORE = REPOSITORY / "netlist" / "lna_core.spice"
TOP = REPOSITORY / "netlist" / "lna_top.spice"

# The tanks sit near 5.3 GHz, so their resonances and both split peaks fall
# well inside this sweep.
SWEEP = (1e9, 12e9, 551)
PEAK_LOW_HZ = 2e9
PEAK_HIGH_HZ = 11e9

DECK = """\
LNA interstage with Cc cut from X, high-gain range

* The corner's header comes last, so that its parameters override the
* defaults in the netlists (ngspice keeps the last .param of a name).
.include {netlist}
.include {top}
.include {header}

* supply through the package
vsup vbat 0 {{vdd}}
lpkg vbat vpkg 1n
rpkg vpkg vdd 1
iref 0 iref 100u
vgain gain 0 {{vdd}}
vpd pd 0 0
xdut rfin rfout iref gain pd vdd 0 x xt lna_top

* ports
rsrc rfin 0 50
cpin rfin 0 30f
rload rfout 0 50
cpout rfout 0 30f

* test currents into X and into the cut end of Cc
ix 0 x dc 0 ac 1
ixt 0 xt dc 0 ac 0

* The cut plate has no DC path of its own.
rxt xt 0 1g

.control
save x xt
ac lin {points} {start} {stop}
let zp = v(x)
alter ix acmag=0
alter ixt acmag=1
ac lin {points} {start} {stop}
let zs = v(xt)
wrdata {output} real(ac1.zp) imag(ac1.zp) real(zs) imag(zs)
.endc
.end
"""


# Netlist surgery

def _replace_once(pattern, replacement, text, what):
    result, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
    if count != 1:
        raise MeasurementError(f"cannot cut the interstage: {what} found {count} times")
    return result


def cut_interstage(core_text, top_text, core_path):
    """Core and top netlists with Cc's X plate on a new port XT, brought out with X."""
    core = _replace_once(r"^(xcc\s+)X(\s+XC\s)", r"\1XT\2", core_text, "xcc X XC")
    core = _replace_once(r"^(\.subckt\s+lna_core\s.*)$", r"\1 XT", core, "the lna_core line")
    top = _replace_once(r"^\.include\s+netlist/lna_core\.spice\s*$", f".include {core_path}", top_text,
                        "the core include")
    top = _replace_once(r"^(\.subckt\s+lna_top\s.*)$", r"\1 X XT", top, "the lna_top line")
    top = _replace_once(r"^(xcore\s.*?)(\s+lna_core\s*)$", r"\1 XT\2", top, "the xcore line")
    return core, top


# Analysis

def _crossings(freq, values, rising):
    """Frequencies where values cross zero in the given direction, interpolated."""
    sign = np.sign(values)
    if rising:
        index = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))
    else:
        index = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    return [(i, freq[i] - values[i] * (freq[i + 1] - freq[i]) / (values[i + 1] - values[i])) for i in index]


def resonance(freq, z, parallel):
    """Resonance of a tank: where its reactance passes zero with the largest
    (parallel) or smallest (series) impedance."""
    found = _crossings(freq, z.imag, rising=not parallel)
    if not found:
        kind = "parallel" if parallel else "series"
        raise MeasurementError(f"no {kind} resonance between {freq[0] / 1e9:g} and {freq[-1] / 1e9:g} GHz")
    pick = max if parallel else min
    index, frequency = pick(found, key=lambda item: abs(z[item[0]]))
    return frequency, float(np.interp(frequency, freq, z.real))


def quality(freq, z, frequency, resistance, parallel):
    """Loaded Q from the slope of the susceptance (parallel) or reactance (series)."""
    omega = 2 * math.pi * freq
    part = (1 / z).imag if parallel else z.imag
    slope = float(np.interp(2 * math.pi * frequency, omega, np.gradient(part, omega)))
    half = math.pi * frequency
    return slope * half * resistance if parallel else slope * half / resistance


def split_peaks(f0, r1, r2, q):
    """Lo and Kiang, Section III: the conjugate-match frequencies of two tanks at one
    centre, from w/w0 - w0/w = +-sqrt(R1/R2 - 1)/Q."""
    if r1 <= r2:
        raise MeasurementError(f"parallel tank resistance {r1:.1f} ohm is not above {r2:.1f} ohm, no split")
    x = math.sqrt(r1 / r2 - 1) / q
    ratio = (x + math.sqrt(x * x + 4)) / 2
    return f0 / ratio, f0 * ratio


def transfer_peaks(freq, zp, zs, low=PEAK_LOW_HZ, high=PEAK_HIGH_HZ):
    """Fraction of the CG stage's available power that the series tank takes, and
    its two highest local peaks in the window, low one first."""
    fraction = 4 * zp.real * zs.real / np.abs(zp + zs) ** 2
    inside = (freq >= low) & (freq <= high)
    peaks = [i for i in np.flatnonzero(inside)[1:-1]
             if fraction[i] >= fraction[i - 1] and fraction[i] > fraction[i + 1]]
    if len(peaks) < 2:
        raise MeasurementError(f"{len(peaks)} transfer peak(s) between {low / 1e9:g} and {high / 1e9:g} GHz, "
                               "expected two")
    first, second = sorted(sorted(peaks, key=lambda i: -fraction[i])[:2])
    dip = float(np.min(fraction[first:second + 1]))
    return (freq[first], fraction[first]), (freq[second], fraction[second]), dip


def analyse(freq, zp, zs):
    f_cg, r1 = resonance(freq, zp, parallel=True)
    f_series, r2 = resonance(freq, zs, parallel=False)
    q1 = quality(freq, zp, f_cg, r1, parallel=True)
    q2 = quality(freq, zs, f_series, r2, parallel=False)
    predicted = split_peaks(math.sqrt(f_cg * f_series), r1, r2, math.sqrt(q1 * q2))
    (f_low, g_low), (f_high, g_high), dip = transfer_peaks(freq, zp, zs)
    return [
        cli.figure("f_cg_ghz", f_cg / 1e9),
        cli.figure("f_series_ghz", f_series / 1e9),
        cli.figure("tank_ratio", f_cg / f_series),
        cli.figure("r1_ohm", r1),
        cli.figure("r2_ohm", r2),
        cli.figure("q1", q1),
        cli.figure("q2", q2),
        cli.figure("peak_low_predicted_ghz", predicted[0] / 1e9),
        cli.figure("peak_high_predicted_ghz", predicted[1] / 1e9),
        cli.figure("peak_low_ghz", f_low / 1e9),
        cli.figure("peak_high_ghz", f_high / 1e9),
        cli.figure("power_low", g_low),
        cli.figure("power_high", g_high),
        cli.figure("dip_db", 10 * math.log10(dip)),
    ]


def read_impedances(path):
    """Frequencies and the two tank impedances from the tank bench's wrdata file."""
    freq, (zp_real, zp_imag, zs_real, zs_imag) = read_wrdata(path, 4)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies are not strictly increasing")
    return freq, zp_real + 1j * zp_imag, zs_real + 1j * zs_imag


# Entry

def measure(directory, header, netlist):
    core_path = (directory / "lna_core_cut.spice").resolve()
    core, top = cut_interstage(CORE.read_text(), TOP.read_text(), core_path)
    core_path.write_text(core)
    top_path = (directory / "lna_top_cut.spice").resolve()
    top_path.write_text(top)

    output = (directory / "tanks.txt").resolve()
    start, stop, points = SWEEP
    deck = DECK.format(header=header, netlist=netlist, top=top_path, points=points, start=start,
                       stop=stop, output=output)
    run_ngspice(directory, "tanks", deck)
    return analyse(*read_impedances(output))


def main(argv=None):
    return cli.command("lna.tank", lambda environment: measure(
        environment["directory"], environment["header"], environment["netlist"]))


if __name__ == "__main__":
    sys.exit(main())
