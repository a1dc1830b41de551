"""Batch ngspice runs of the command benches."""

import re
import subprocess
from pathlib import Path

from .rf import MeasurementError

REPOSITORY = Path(__file__).resolve().parent.parent


def run_ngspice(directory, name, deck):
    path = directory / f"{name}.cir"
    path.write_text(deck)
    # The top netlist includes its parts relative to the project root.
    result = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=REPOSITORY,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    failure = re.search(r"simulation interrupted|fatal|timestep too small|no such vector|"
                        r"unknown model|could not find", log, flags=re.I)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice failed on {path.name} ({reason}), see {name}.log")
    return log
