"""Readers for the ngspice result files."""

from pathlib import Path

import numpy as np
import skrf

from .rf import MeasurementError

TWO_PORT_FIELDS = 9
NOISE_VECTOR = "inoise_spectrum"
NOISE_SCALE = "frequency"


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error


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
    option_lines = 0
    rows = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option_lines += 1
            continue
        fields = line.split()
        if len(fields) != TWO_PORT_FIELDS:
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, a two-port row needs {TWO_PORT_FIELDS}")
        try:
            [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}: line {number} is not numeric ({error})") from error
        rows += 1
    if option_lines != 1:
        raise MeasurementError(f"{path}: expected one '#' option line, found {option_lines}")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if freq.size != rows:
        raise MeasurementError(f"{path}: {rows} rows but {freq.size} frequencies parsed")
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
