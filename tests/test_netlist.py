"""Structure of the netlisted leaf cells and the hand-written levels above them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "xschem"

# RF devices that must use the kit's RF form (gate resistance, NQS, substrate network)
RF_DEVICES = {"lna_cg": ["XM1A", "XM1B"], "lna_cs": ["XM2", "XM2C"], "lna_sf": ["XM3"]}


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
    for name in RF_DEVICES[cell]:
        assert name in lines, f"{cell} has no {name}"
        assert re.search(r"\brfmode=1\b", lines[name]), f"{cell}.{name} is not in RF form: {lines[name]}"


def test_rfmode_check_catches_plain_device(tmp_path, monkeypatch):
    plain = tmp_path / "lna_sf.spice"
    plain.write_text("**.subckt lna_sf Y OUT VBSF VDD VSS\nXM3 VDD Y OUT VSS sg13_lv_nmos w=72u l=0.13u ng=36 m=1 rfmode=0\n**.ends\n")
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
