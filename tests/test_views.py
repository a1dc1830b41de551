import shutil

import numpy as np
import pytest

GHZ = 1e9
FINE = 3.1 * GHZ + 20e6 * np.arange(261)
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CENTRES_GHZ = {2: 3.9936, 5: 6.4896, 9: 7.9872}

# Delay in ps at 6 GHz of each corner, and the low-gain excess
HIGH_GAIN = [250.0, 280.0, 230.0, 260.0]
STEPS = [100.0, 90.0, 120.0, 95.0]


def write_line(path, delay_ps, slope_ps_per_ghz):
    """A two-port whose group delay is delay + slope (f - 6 GHz)."""
    omega = 2 * np.pi * FINE
    slope = slope_ps_per_ghz * 1e-12 / GHZ
    phase = -delay_ps * 1e-12 * omega - slope / (4 * np.pi) * (omega - 2 * np.pi * 6 * GHZ) ** 2
    s21 = 2.0 * np.exp(1j * phase)
    rows = [f"{f:.6e} 0.1 0 {z.real:.12e} {z.imag:.12e} 0.01 0 0.1 0" for f, z in zip(FINE, s21)]
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def write_corners(folder, high_gain, steps):
    for corner, delay, step in zip(CORNERS, high_gain, steps):
        write_line(folder / f"lna_hg_fine_{corner}.s2p", delay, 10.0)
        write_line(folder / f"lna_lg_fine_{corner}.s2p", delay + step, -20.0)


def read_report(path):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("range"))
    header = lines[start].split()
    rows = {}
    for line in lines[start + 1:]:
        fields = line.split()
        rows[fields[0], int(fields[1])] = dict(zip(header[2:], map(float, fields[2:])))
    return header, rows


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_group_delay_over_corners(run_module, tmp_path, order):
    high_gain = HIGH_GAIN[order]
    steps = STEPS[order]
    write_corners(tmp_path, high_gain, steps)

    result = run_module("lna.views", tmp_path)
    assert result.returncode == 0, result.stderr
    header, rows = read_report(tmp_path / "group_delay.txt")
    assert header == ["range", "channel", "centre_ghz", *CORNERS, "spread"]
    assert result.stdout == (tmp_path / "group_delay.txt").read_text()

    # High gain 10 ps/GHz and low gain -20 ps/GHz from 6 GHz: at channel 2,
    # 250 - 20.064 and 350 + 40.128 ps at tt in the first order
    for number, ghz in CENTRES_GHZ.items():
        expected = {
            "hg": [delay + 10 * (ghz - 6) for delay in high_gain],
            "lg": [delay + step - 20 * (ghz - 6) for delay, step in zip(high_gain, steps)],
        }
        expected["step"] = [low - high for low, high in zip(expected["lg"], expected["hg"])]
        for label, values in expected.items():
            row = rows[label, number]
            assert row["centre_ghz"] == pytest.approx(ghz)
            assert [row[corner] for corner in CORNERS] == pytest.approx(values, abs=0.006)
            assert row["spread"] == pytest.approx(max(values) - min(values), abs=0.006)

    # Spreads over the corners: 50 ps in high gain, and in low gain 350, 370,
    # 350 and 355 ps shifted alike by the channel
    assert rows["hg", 5]["spread"] == pytest.approx(50.0, abs=0.006)
    assert rows["lg", 9]["spread"] == pytest.approx(20.0, abs=0.006)
    assert rows["step", 2]["spread"] == pytest.approx(30.0, abs=0.006)
    assert rows["step", 2]["tt" if order.step is None else "ff_cold"] == pytest.approx(160.192, abs=0.006)


def test_chosen_corners(run_module, tmp_path):
    write_line(tmp_path / "lna_hg_fine_tt.s2p", 250.0, 0.0)
    write_line(tmp_path / "lna_lg_fine_tt.s2p", 400.0, 0.0)

    result = run_module("lna.views", tmp_path, "--corners", "tt")
    assert result.returncode == 0, result.stderr
    header, rows = read_report(tmp_path / "group_delay.txt")
    assert header == ["range", "channel", "centre_ghz", "tt", "spread"]
    assert rows["step", 9] == {"centre_ghz": 7.9872, "tt": 150.0, "spread": 0.0}


@pytest.mark.parametrize("name", ["lna_hg_fine_ss_cold.s2p", "lna_lg_fine_ff_cold.s2p"])
@pytest.mark.parametrize("broken", ["garbled", "missing"])
def test_bad_corner_file_fails(cases, run_module, tmp_path, name, broken):
    write_corners(tmp_path, HIGH_GAIN, STEPS)
    (tmp_path / name).unlink()
    if broken == "garbled":
        shutil.copy(cases / "garbled.s2p", tmp_path / name)
    (tmp_path / "group_delay.txt").write_text("an earlier report\n")

    result = run_module("lna.views", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr
    assert not (tmp_path / "group_delay.txt").exists()


def test_fine_sweep_short_of_channel_fails(run_module, tmp_path):
    write_corners(tmp_path, HIGH_GAIN, STEPS)

    # Channel 9's centre lies above 7.9 GHz
    path = tmp_path / "lna_lg_fine_tt.s2p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line.startswith("#") or float(line.split()[0]) < 7.9 * GHZ))

    result = run_module("lna.views", tmp_path)
    assert result.returncode != 0
    assert "7.9872 GHz lies outside" in result.stderr
