"""Command-line plumbing shared by the measurement entry points."""

import argparse
import os
import sys
from pathlib import Path

from .rf import MeasurementError


def figure(name, value):
    return f"{name} = {value:.4f}"


def main(prog, description, measure, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)
    parser.add_argument(
        "directory", nargs="?",
        help="result folder (default: $SIGNOFF_DIR, else the current directory)")
    arguments = parser.parse_args(argv)
    directory = Path(arguments.directory or os.environ.get("SIGNOFF_DIR") or ".")

    # Measure everything before printing, so a failure leaves no partial report
    try:
        lines = measure(directory)
    except MeasurementError as error:
        message = " ".join(str(error).split())
        print(f"{prog}: error: {message}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


def command(prog, work):
    """Entry of a signoff command bench: work(environment) returns the lines to print."""
    try:
        environment = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "directory": Path(os.environ["SIGNOFF_DIR"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as error:
        print(f"{prog}: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        lines = work(environment)
    except MeasurementError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
