import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

REPOSITORY = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NAMES = ["s21", "s11", "nf", "stability", "two_tone"]
TONE_AMPLITUDE = 0.1
LOWER_PRODUCT_AMPLITUDE = 1e-3


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", REPOSITORY / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Synthetic run folders

def write_s2p(path):
    lines = ["# Hz S RI R 50"]
    for step in range(1, 301):
        lines.append(f"{step * 1e8:.6e} 0.2 0 4 0 0.01 0 0.3 0")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def runs_template(tmp_path_factory, plots):
    runs = tmp_path_factory.mktemp("runs")
    for corner in CORNERS:
        sp = runs / "sp" / corner
        noise = runs / "noise" / corner
        for folder in (sp, noise):
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* The cells\n* lna_cg, extracted by Magic\n")
        write_s2p(sp / "hg.s2p")
        write_s2p(sp / "lg.s2p")

        # 4 k T R of the 50 ohm source, so NF = 3.01 dB
        source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        rows = [" frequency inoise_spectrum"]
        rows += [f" {(31 + step) * 1e8:.10e} {source:.10e}" for step in range(50)]
        (noise / "noise.txt").write_text("\n".join(rows) + "\n")

    # Tones and only the lower product, so a swapped product shows
    model = runs / "model" / "tt"
    model.mkdir(parents=True)
    time = np.arange(220001) * 1e-12
    first, second = plots.TONES
    signal = (TONE_AMPLITUDE * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
              + LOWER_PRODUCT_AMPLITUDE * np.sin(2 * np.pi * (2 * first - second) * time))
    np.savetxt(model / "model_two_tone_30dbm.txt", np.column_stack([time, signal]), fmt="%.10e")
    return runs


@pytest.fixture
def runs(runs_template, tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(runs_template, copy)
    return copy


def test_two_tone_spectrum(plots, runs_template):
    bins, amplitudes = plots.two_tone_spectrum(runs_template / "model" / "tt" / "model_two_tone_30dbm.txt")
    level = dict(zip(np.round(bins / 1e6).astype(int), amplitudes))
    assert bins.size == 13
    assert level[5995] == pytest.approx(TONE_AMPLITUDE, rel=1e-3)
    assert level[6005] == pytest.approx(TONE_AMPLITUDE, rel=1e-3)
    assert level[5985] == pytest.approx(LOWER_PRODUCT_AMPLITUDE, rel=1e-2)
    assert level[6015] < 1e-6
    assert level[6000] < 1e-6


def test_plots_written(plots, runs, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 0
    for name in NAMES:
        image = Image.open(out / f"plot_{name}.png")
        assert image.size == (640, 400)
        assert image.text == {"Software": "doc/plots.py", "Description": str(runs)}


@pytest.mark.parametrize("damage, message", [
    ("missing noise", "ss_cold/noise.txt: file not found"),
    ("missing model", "model_two_tone_30dbm.txt"),
    ("short s2p row", "ff_cold/lg.s2p: line 41 has 8 fields"),
    ("schematic cell", "different netlists"),
])
def test_bad_input_fails(plots, runs, tmp_path, capsys, damage, message):
    if damage == "missing noise":
        (runs / "noise" / "ss_cold" / "noise.txt").unlink()
    elif damage == "missing model":
        shutil.rmtree(runs / "model")
    elif damage == "short s2p row":
        path = runs / "sp" / "ff_cold" / "lg.s2p"
        lines = path.read_text().splitlines()
        lines[40] = lines[40].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    else:
        # One corner on schematics and the rest extracted cannot share a label
        cells = runs / "sp" / "ss_hot" / "cells.spice"
        cells.write_text(cells.read_text().replace("extracted by Magic", "schematic"))

    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("doc/plots.py: error:")
    assert message in error
    assert list(out.iterdir()) == []
