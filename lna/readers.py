"""Readers for the ngspice result files."""

import io
from pathlib import Path

import numpy as np
import skrf

from .rf import MeasurementError

TWO_PORT_FIELDS = 9
NOISE_VECTOR = "inoise_spectrum"
NOISE_SCALE = "frequency"

FREQUENCY_UNITS = {"hz": "Hz", "khz": "kHz", "mhz": "MHz", "ghz": "GHz"}
PARAMETERS = {"s", "y", "z", "g", "h"}
FORMATS = {"ri": "RI", "ma": "MA", "db": "DB"}
REFERENCE_OHMS = 50.0


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not UTF-8 text ({error})") from error
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error


def _parse_option_line(path, number, line):
    """Frequency unit and format of a Touchstone v1 option line, refusing all but S at 50 ohm."""
    unit, parameter, form, reference = "ghz", "s", "ma", REFERENCE_OHMS
    tokens = line[1:].lower().split()
    seen = set()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            kind, unit = "unit", token
        elif token in PARAMETERS:
            kind, parameter = "parameter", token
        elif token in FORMATS:
            kind, form = "format", token
        elif token == "r":
            kind = "reference"
            index += 1
            try:
                reference = float(tokens[index])
            except (IndexError, ValueError):
                raise MeasurementError(f"{path}: line {number} has R without a number") from None
        elif "hz" in token:
            raise MeasurementError(f"{path}: line {number} has unknown frequency unit '{token}'")
        else:
            raise MeasurementError(f"{path}: line {number} has unknown option '{token}'")
        if kind in seen:
            raise MeasurementError(f"{path}: line {number} gives the {kind} twice")
        seen.add(kind)
        index += 1

    if parameter != "s":
        raise MeasurementError(f"{path}: {parameter.upper()}-parameters, expected S")
    if reference != REFERENCE_OHMS:
        raise MeasurementError(f"{path}: reference impedance {reference:g} ohm, expected 50 ohm")
    return FREQUENCY_UNITS[unit], FORMATS[form]


def _check_increasing(path, freq):
    if freq.size == 0:
        raise MeasurementError(f"{path}: no data rows")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies are not strictly increasing")


def read_s2p(path):
    """Frequencies in Hz and the (n, 2, 2) complex S-matrix of a two-port Touchstone file."""
    text = _read_text(path)

    # skrf joins every number into one stream before reshaping, so a row cut short
    # can pass unnoticed when the total count still divides. Check each row first.
    option = None
    option_lines = 0
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if rows:
                raise MeasurementError(f"{path}: line {number} is an option line after the data")
            option_lines += 1
            option = _parse_option_line(path, number, line)
            continue
        fields = line.split()
        if len(fields) != TWO_PORT_FIELDS:
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, a two-port row needs {TWO_PORT_FIELDS}")
        try:
            [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} is not numeric ({error})") from error
        rows.append(" ".join(fields))
    if option_lines != 1:
        raise MeasurementError(f"{path}: expected one '#' option line, found {option_lines}")

    # Hand skrf the checked rows, not the path. Given a path it first tries to
    # unpickle the file and then guesses its encoding on its own.
    unit, form = option
    stream = io.StringIO("\n".join([f"# {unit} S {form} R 50", *rows]) + "\n")
    stream.name = Path(path).name
    try:
        network = skrf.Network(stream)
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if freq.size != len(rows):
        raise MeasurementError(f"{path}: {len(rows)} rows but {freq.size} frequencies parsed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise MeasurementError(f"{path}: NaN or infinite entries")
    _check_increasing(path, freq)
    return freq, s


def read_noise(path):
    """Frequencies in Hz and input-referred noise in V/sqrt(Hz) from an ngspice wrdata file."""
    text = _read_text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0]
    if NOISE_VECTOR not in header:
        raise MeasurementError(f"{path}: no {NOISE_VECTOR} column (header: {' '.join(header)})")
    if NOISE_SCALE not in header:
        raise MeasurementError(f"{path}: no {NOISE_SCALE} column (header: {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} is not numeric ({error})") from error

    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite entries")
    freq = data[:, header.index(NOISE_SCALE)]
    inoise = data[:, header.index(NOISE_VECTOR)]
    _check_increasing(path, freq)
    return freq, inoise


def read_wrdata(path, vectors):
    """Scale and value columns of an ngspice wrdata file of real vectors, each
    written with its own copy of the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not numeric ({error})") from error
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected at least 2 rows of {2 * vectors} columns "
                               f"(scale and value of {vectors} vectors), found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite entries")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise MeasurementError(f"{path}: the vectors do not share one scale")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]

