"""Gain compression of the LNA in both ranges and its high-gain IIP3, on the fitted model and on the transistors."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cli, model, twotone
from .rf import MeasurementError
from .spice import run_ngspice

FREQUENCY = 6.5e9
COMPRESSION_DB = 1.0

# The two lowest levels of a sweep must agree this well, or the sweep does
# not start in the small-signal range that the gain is compared with.
SMALL_SIGNAL_DB = 0.05

# 13 cycles of 6.5 GHz fill 2 ns exactly
SETTLE = 4e-9
WINDOW = 2e-9

RANGES = {"hg": ("high-gain", 1), "lg": ("low-gain", 0)}

# Available power of the tone (dBm). The model sweep stops at the first level
# past 1 dB of compression, because its polynomials run away far beyond it.
MODEL_LEVELS_DBM = {"hg": (-45, *range(-40, -4)), "lg": (-35, *range(-30, 6))}
TRANSISTOR_LEVELS_DBM = {"hg": (-45, -44, *range(-30, -17)), "lg": (-35, -34, *range(-20, -7))}

MAX_PROCESSES = 2

MODEL_DECK = """\
LNA model, {title}, {name} range

.model lna_{label} lna_model {parameters}

{sources}
rsrc source pad 50
cpad pad 0 {c_pad}
cblock pad rfin {c_block}
nlna rfin rfout 0 lna_{label}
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

# The corner's header comes after the netlists, so that its parameters win.
TRANSISTOR_DECK = """\
LNA transistors, {title}, {name} range

.include {netlist}
.include {top}
.include {header}
.param gain_level={gain_level}

{bench}
{sources}
rsrc source rfin 50
rload rfout 0 50

.control
save rfout
tran {step} {stop} 0 {step}
wrdata {output} v(rfout)
.endc
.end
"""

ONE_TONE = "vtone source 0 sin(0 {amplitude} {frequency})"
TWO_TONES = """\
vtone1 tone_mid 0 sin(0 {amplitude} {first})
vtone2 source tone_mid sin(0 {amplitude} {second})"""


# Extraction

def level_name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):g}dbm"


def fundamental(path, step):
    """Output amplitude at the tone over the window after settling."""
    time, signal = twotone.read_waveform(path)
    (amplitude,) = twotone.tone_amplitudes(time, signal, [FREQUENCY], SETTLE, WINDOW, step)
    return amplitude


def gain_curve(levels_dbm, amplitudes):
    """Levels in rising order, with the gain at each and its fall from the lowest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    if levels.ndim != 1 or levels.shape != np.shape(amplitudes):
        raise MeasurementError("a sweep needs one output amplitude for each level")
    if levels.size < 3:
        raise MeasurementError(f"a sweep needs at least three levels, not {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level of the sweep is not finite")
    order = np.argsort(levels)
    levels = levels[order]
    if np.any(np.diff(levels) == 0):
        raise MeasurementError("a level is given twice in the sweep")
    outputs = np.array([twotone.dbm(float(amplitudes[index])) for index in order])
    gains = outputs - levels
    return levels, gains, gains[0] - gains


def compression_point(levels_dbm, amplitudes, compression_db=COMPRESSION_DB):
    """Input and output power (dBm) where the gain has fallen by compression_db.

    levels_dbm are the available input powers and amplitudes the peak output
    voltages at the tone across the 50 ohm load, in any order. The gain at the
    lowest level is the small-signal gain, and the point is interpolated
    between the last level under the compression and the first at or past it.
    """
    levels, gains, compression = gain_curve(levels_dbm, amplitudes)
    if abs(compression[1]) > SMALL_SIGNAL_DB:
        raise MeasurementError(
            f"the gain changes by {-compression[1]:.3f} dB from {levels[0]:g} to {levels[1]:g} dBm, "
            "so the sweep does not start in the small-signal range")
    past = np.flatnonzero(compression >= compression_db)
    if past.size == 0:
        raise MeasurementError(
            f"the gain falls by at most {compression.max():.2f} dB up to {levels[-1]:g} dBm, "
            f"short of {compression_db:g} dB of compression")
    index = past[0]
    fraction = (compression_db - compression[index - 1]) / (compression[index] - compression[index - 1])
    input_dbm = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return input_dbm, input_dbm + gains[0] - compression_db


def compressed(levels_dbm, amplitudes):
    """True once any level reaches the compression point."""
    if len(levels_dbm) < 3:
        return False
    return bool(np.any(gain_curve(levels_dbm, amplitudes)[2] >= COMPRESSION_DB))


def two_tone_figures(results, label, prefix=""):
    """IIP3 at the first level, the IM3 slope between the levels and the gain of each tone."""
    level, fundamentals, intermods = results[0]
    iip3 = twotone.input_ip3_dbm(level, fundamentals, intermods)
    slope = twotone.im3_slope([item[0] for item in results],
                              [twotone.dbm(max(item[2])) for item in results])
    gain = twotone.dbm(np.sqrt(fundamentals[0] * fundamentals[1])) - level
    return [cli.figure(f"{prefix}iip3_{label}_dbm", iip3), cli.figure(f"{prefix}im3_slope_{label}", slope),
            cli.figure(f"{prefix}two_tone_gain_{label}_db", gain)]


def compression_figures(points, prefix=""):
    lines = []
    for label, (input_dbm, output_dbm) in points.items():
        lines += [cli.figure(f"{prefix}p1db_in_{label}_dbm", input_dbm),
                  cli.figure(f"{prefix}p1db_out_{label}_dbm", output_dbm)]
    return lines


# Model

def model_deck(label, parameters, ports, sources, title, step, stop, output):
    missing = [key for key in ("c_pad", "c_block") if key not in ports]
    if missing or label not in parameters:
        raise MeasurementError(f"the model has no {(missing or [label])[0]} for the {label} bench")
    return MODEL_DECK.format(title=title, name=RANGES[label][0], label=label,
                             parameters=model.model_line(parameters[label]), sources=sources,
                             c_pad=ports["c_pad"], c_block=ports["c_block"], osdi=model.OSDI,
                             step=step, stop=stop, output=output.resolve())


def model_compression(directory, label, parameters, ports):
    levels = []
    amplitudes = []
    for level in MODEL_LEVELS_DBM[label]:
        name = f"model_tone_{label}_{level_name(level)}"
        sources = ONE_TONE.format(amplitude=model.emf_amplitude(level), frequency=FREQUENCY)
        deck = model_deck(label, parameters, ports, sources, "one tone at 6.5 GHz",
                          model.MODEL_STEP, SETTLE + WINDOW, directory / f"{name}.txt")
        run_ngspice(directory, name, deck)
        levels.append(level)
        amplitudes.append(fundamental(directory / f"{name}.txt", model.MODEL_STEP))
        if compressed(levels, amplitudes):
            break
    return compression_point(levels, amplitudes)


def model_two_tone(directory, label, parameters, ports):
    results = []
    for level in model.LEVELS_DBM:
        name = f"model_two_tone_{label}_{level_name(level)}"
        sources = TWO_TONES.format(amplitude=model.emf_amplitude(level),
                                   first=model.TONES[0], second=model.TONES[1])
        deck = model_deck(label, parameters, ports, sources, "two-tone at 6 GHz", model.MODEL_STEP,
                          model.SETTLE + model.WINDOW, directory / f"{name}.txt")
        run_ngspice(directory, name, deck)
        results.append((level, *model.two_tone_products(directory / f"{name}.txt", model.MODEL_STEP)))
    return two_tone_figures(results, label)


def model_figures(directory, parameters, ports):
    """Compression in both ranges and the high-gain two-tone of the fitted model."""
    points = {label: model_compression(directory, label, parameters, ports) for label in RANGES}
    return compression_figures(points) + model_two_tone(directory, "hg", parameters, ports)


# Transistors

def transistor_figures(directory, header, netlist):
    """Compression in both ranges and the high-gain two-tone on the transistors.

    Every level is its own ngspice run, at most two at once. The two-tone runs
    go first, since each takes about half an hour.
    """
    runs = []
    for level in model.LEVELS_DBM:
        sources = TWO_TONES.format(amplitude=model.emf_amplitude(level),
                                   first=model.TONES[0], second=model.TONES[1])
        runs.append((f"transistor_two_tone_hg_{level_name(level)}", "hg", "two-tone at 6 GHz", sources,
                     model.SETTLE + model.WINDOW))
    for label in RANGES:
        for level in TRANSISTOR_LEVELS_DBM[label]:
            sources = ONE_TONE.format(amplitude=model.emf_amplitude(level), frequency=FREQUENCY)
            runs.append((f"transistor_tone_{label}_{level_name(level)}", label, "one tone at 6.5 GHz",
                         sources, SETTLE + WINDOW))

    def simulate(run):
        name, label, title, sources, stop = run
        deck = TRANSISTOR_DECK.format(title=title, name=RANGES[label][0], netlist=netlist, top=model.TOP,
                                      header=header, gain_level=RANGES[label][1], bench=model.BENCH,
                                      sources=sources, step=model.TRANSISTOR_STEP, stop=stop,
                                      output=(directory / f"{name}.txt").resolve())
        run_ngspice(directory, name, deck)

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        list(pool.map(simulate, runs))

    points = {}
    for label in RANGES:
        amplitudes = [fundamental(directory / f"transistor_tone_{label}_{level_name(level)}.txt",
                                  model.TRANSISTOR_STEP)
                      for level in TRANSISTOR_LEVELS_DBM[label]]
        points[label] = compression_point(TRANSISTOR_LEVELS_DBM[label], amplitudes)
    results = [(level, *model.two_tone_products(directory / f"transistor_two_tone_hg_{level_name(level)}.txt",
                                                 model.TRANSISTOR_STEP))
               for level in model.LEVELS_DBM]
    return compression_figures(points, "transistor_") + two_tone_figures(results, "hg", "transistor_")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.compression",
        description="Compression sweeps of both ranges and the high-gain two-tone on the transistors. "
                    "The model's figures come from python3 -m lna.model.")
    parser.parse_args(argv)
    return cli.command("lna.compression",
                       lambda environment: transistor_figures(environment["directory"],
                                                              environment["header"],
                                                              environment["netlist"]))


if __name__ == "__main__":
    sys.exit(main())
