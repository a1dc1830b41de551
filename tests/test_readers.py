import numpy as np
import pytest

from lna.readers import read_s2p, read_wrdata
from lna.rf import MeasurementError, db20

GHZ = 1e9
ROW = "0 0 0.5 0 0.5 0 0 0"


# Option line

def test_reference_other_than_50_ohm_raises(cases):
    with pytest.raises(MeasurementError, match=r"attenuator_75ohm\.s2p: reference impedance 75 ohm"):
        read_s2p(cases / "attenuator_75ohm.s2p")


def test_unknown_frequency_unit_raises(cases):
    with pytest.raises(MeasurementError, match=r"attenuator_thz\.s2p: line 2 has unknown frequency unit 'thz'"):
        read_s2p(cases / "attenuator_thz.s2p")


@pytest.mark.parametrize("option, message", [
    ("# Hz-ish S RI R 50", "unknown frequency unit"),
    ("# Hz Y RI R 50", "Y-parameters"),
    ("# Hz S XY R 50", "unknown option 'xy'"),
    ("# Hz S RI R", "R without a number"),
    ("# Hz S RI R 50 50", "unknown option '50'"),
    ("# Hz S RI MA R 50", "format twice"),
    ("# Hz S RI R 50.001", "reference impedance 50.001 ohm"),
])
def test_bad_option_lines_raise(tmp_path, option, message):
    path = tmp_path / "bad.s2p"
    path.write_text(f"{option}\n1 {ROW}\n2 {ROW}\n")
    with pytest.raises(MeasurementError, match=message):
        read_s2p(path)


def test_option_line_after_data_raises(tmp_path):
    path = tmp_path / "late.s2p"
    path.write_text(f"1 {ROW}\n# Hz S RI R 50\n2 {ROW}\n")
    with pytest.raises(MeasurementError, match="line 2 is an option line after the data"):
        read_s2p(path)


def test_empty_option_line_takes_defaults(tmp_path):
    path = tmp_path / "defaults.s2p"
    path.write_text("#\n1 0 0 0.5 90 0.5 90 0 0\n2 0 0 0.5 90 0.5 90 0 0\n")
    freq, s = read_s2p(path)

    # GHz S MA R 50
    assert freq == pytest.approx([1 * GHZ, 2 * GHZ])
    assert s[:, 1, 0] == pytest.approx([0.5j, 0.5j], abs=1e-12)


def test_megahertz_file_is_scaled(cases):
    freq, s = read_s2p(cases / "attenuator_mhz.s2p")

    assert freq == pytest.approx([1 * GHZ, 6 * GHZ, 10 * GHZ], rel=1e-12)
    assert s[:, 1, 0] == pytest.approx([-0.5j] * 3, abs=1e-12)
    assert s[:, 0, 1] == pytest.approx([-0.5j] * 3, abs=1e-12)
    assert np.abs(s[:, 0, 0]) == pytest.approx([0.0] * 3, abs=1e-12)


# Text encoding

def test_non_ascii_comments_read(cases):
    freq, s = read_s2p(cases / "attenuator_utf8.s2p")

    assert freq == pytest.approx([1 * GHZ, 6 * GHZ, 10 * GHZ], rel=1e-12)
    assert s[:, 1, 0] == pytest.approx([0.5] * 3, abs=1e-12)
    assert s[:, 0, 1] == pytest.approx([0.5] * 3, abs=1e-12)
    assert db20(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert np.abs(s[:, 0, 0]) == pytest.approx([0.0] * 3, abs=1e-12)
    assert np.abs(s[:, 1, 1]) == pytest.approx([0.0] * 3, abs=1e-12)


def test_byte_order_mark_read(cases, tmp_path):
    path = tmp_path / "bom.s2p"
    path.write_bytes(b"\xef\xbb\xbf" + (cases / "attenuator_6db.s2p").read_bytes())
    freq, s = read_s2p(path)
    assert freq == pytest.approx([1 * GHZ, 6 * GHZ, 10 * GHZ])
    assert s[:, 1, 0] == pytest.approx([0.5] * 3, abs=1e-12)


def test_latin_1_comment_raises(tmp_path):
    path = tmp_path / "latin.s2p"
    path.write_bytes(f"! 27 \xb0C\n# Hz S RI R 50\n1 {ROW}\n".encode("latin-1"))
    with pytest.raises(MeasurementError, match=r"latin\.s2p: not UTF-8 text"):
        read_s2p(path)


# ngspice wrdata files

def test_wrdata_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("1e9 0.5 1e9 -2\n2e9 0.25 2e9 -4\n")
    scale, (first, second) = read_wrdata(path, 2)
    assert scale == pytest.approx([1e9, 2e9])
    assert first == pytest.approx([0.5, 0.25])
    assert second == pytest.approx([-2, -4])


@pytest.mark.parametrize("text", [
    "1e9 0.5 1e9\n2e9 0.25 2e9\n",
    "1e9 0.5 1e9 -2\n2e9 0.25 3e9 -4\n",
    "1e9 0.5 1e9 nan\n2e9 0.25 2e9 -4\n",
    "1e9 0.5 1e9 -2\n",
], ids=["columns", "scales", "nan", "one row"])
def test_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, 2)
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", 2)
