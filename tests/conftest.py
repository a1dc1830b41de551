import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# OpenBLAS starts one busy thread per core at import, which the tiny arrays here never need.
# Keep it to one, also for the command-line runs below, to avoid crowding shared machines.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_module():
    """Run `python3 -m MODULE ARGS` from the repository's own package, wherever cwd is."""

    def run(module, *arguments, cwd=None, environment=None):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        env.update(environment or {})
        env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), env.get("PYTHONPATH")]))
        return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                              cwd=cwd or REPOSITORY, env=env, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture
def run_ngspice():
    """Run a deck in batch mode inside folder and return the folder."""

    def run(deck_text, folder, name="deck.cir"):
        deck = Path(folder) / name
        deck.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return Path(folder)

    return run


def parse_figures(stdout):
    """Split the `name = number` lines from the plain notes."""
    figures = {}
    notes = []
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(value)
        else:
            notes.append(line)
    return figures, notes


@pytest.fixture
def figures():
    return parse_figures

