"""Structure of the netlisted leaf cells and the hand-written levels above them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "xschem"

# RF devices in the kit's RF form (gate resistance, NQS, substrate network),
# written finger by finger as the extraction simulates them, with their finger counts
RF_DEVICES = {"lna_cg": {"XM1A": 26, "XM1B": 26}, "lna_cs": {"XM2": 34, "XM2C": 51},
              "lna_sf": {"XM3": 44}}


def instances(cell):
    path = BUILT / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and not line.startswith("*"):
            found[words[0].upper()] = line
    return found


@pytest.mark.parametrize("cell", sorted(RF_DEVICES))
def test_rf_devices_carry_rfmode(cell):
    lines = instances(cell)
    for name, fingers in RF_DEVICES[cell].items():
        assert name not in lines, f"{cell}.{name} is one instance, not one per finger"
        found = [key for key in lines if key.startswith(name + "[")]
        assert sorted(found) == sorted(f"{name}[{index}]" for index in range(1, fingers + 1)), \
            f"{cell}.{name} has {len(found)} finger instances, not {fingers}"
        for key in found:
            assert re.search(r"\brfmode=1\b", lines[key]), f"{cell}.{key} is not in RF form: {lines[key]}"
            assert re.search(r"\bng=1\b", lines[key]), f"{cell}.{key} is not one finger: {lines[key]}"


def write_sf(folder, body):
    (folder / "lna_sf.spice").write_text("**.subckt lna_sf Y OUT VBSF VDD VSS\n" + body + "**.ends\n")


def fingers(count, rfmode=1, ng=1):
    return "".join(f"XM3[{index}] VDD Y OUT VSS sg13_lv_nmos w=2u l=0.13u ng={ng} m=1 rfmode={rfmode}\n"
                   for index in range(1, count + 1))


def test_rfmode_check_passes_finger_form(tmp_path, monkeypatch):
    write_sf(tmp_path, fingers(44))
    monkeypatch.setattr(__import__(__name__), "BUILT", tmp_path)
    test_rf_devices_carry_rfmode("lna_sf")


@pytest.mark.parametrize("body", [
    "XM3 VDD Y OUT VSS sg13_lv_nmos w=88u l=0.13u ng=44 m=1 rfmode=1\n",
    fingers(44, rfmode=0),
    fingers(43),
    fingers(44, ng=2),
], ids=["one instance", "plain model", "finger missing", "two fingers each"])
def test_rfmode_check_catches_wrong_form(tmp_path, monkeypatch, body):
    write_sf(tmp_path, body)
    monkeypatch.setattr(__import__(__name__), "BUILT", tmp_path)
    with pytest.raises(AssertionError):
        test_rf_devices_carry_rfmode("lna_sf")


def test_no_multiplier_on_own_subcircuits():
    own = {"lna_cg", "lna_cs", "lna_sf", "lna_bias", "lna_gsw", "lna_core", "lna_top", "lna_coil"}
    for path in sorted((ROOT / "netlist").glob("*.spice")) + [ROOT / "models" / "coils.lib"]:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            cell = next((word for word in words[1:] if word in own), None)
            if cell:
                assert not re.search(r"\bm\s*=", line), f"{path.name}: m= on {cell} can be dropped: {line}"
