import math

import numpy as np
import pytest

from lna import tank
from lna.rf import MeasurementError

CORE = """\
.param cg_gate_wire = 0.06n
.subckt lna_core RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y
xcc X XC cap_cmim w=25u l=25u
.ends lna_core
"""

TOP = """\
.include models/coils.lib
.include netlist/lna_core.spice
.subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS
xcore RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y lna_core
.ends lna_top
"""


# Ideal tanks at one centre: R1 C1 L1 in parallel, R2 L2 C2 in series

def ideal_tanks(f0=5e9, r1=800.0, r2=50.0, q=4.0, f_series=None):
    freq = np.linspace(1e9, 12e9, 2201)
    omega = 2 * math.pi * freq
    w0 = 2 * math.pi * f0
    c1 = q / (w0 * r1)
    l1 = 1 / (w0 * w0 * c1)
    zp = 1 / (1 / r1 + 1j * omega * c1 + 1 / (1j * omega * l1))
    ws = 2 * math.pi * (f_series or f0)
    l2 = q * r2 / w0
    c2 = 1 / (ws * ws * l2)
    zs = r2 + 1j * omega * l2 + 1 / (1j * omega * c2)
    return freq, zp, zs


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_tanks_at_one_centre_match_conjugately():
    found = figures(tank.analyse(*ideal_tanks()))
    assert found["f_cg_ghz"] == pytest.approx(5.0, abs=0.005)
    assert found["f_series_ghz"] == pytest.approx(5.0, abs=0.005)
    assert found["tank_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert found["r1_ohm"] == pytest.approx(800, rel=1e-3)
    assert found["r2_ohm"] == pytest.approx(50, rel=1e-3)
    assert found["q1"] == pytest.approx(4.0, rel=1e-2)
    assert found["q2"] == pytest.approx(4.0, rel=1e-2)

    # x = sqrt(800/50 - 1)/4 = 0.968, so the peaks sit at f0/1.61 and f0*1.61
    x = math.sqrt(15) / 4
    ratio = (x + math.sqrt(x * x + 4)) / 2
    assert found["peak_low_predicted_ghz"] == pytest.approx(5 / ratio, rel=1e-3)
    assert found["peak_high_predicted_ghz"] == pytest.approx(5 * ratio, rel=1e-3)
    assert found["peak_low_ghz"] == pytest.approx(5 / ratio, abs=0.01)
    assert found["peak_high_ghz"] == pytest.approx(5 * ratio, abs=0.01)
    assert found["power_low"] == pytest.approx(1.0, abs=1e-3)
    assert found["power_high"] == pytest.approx(1.0, abs=1e-3)

    # at the centre 4 R1 R2 / (R1 + R2)^2
    assert found["dip_db"] == pytest.approx(10 * math.log10(4 * 800 * 50 / 850 ** 2), abs=0.01)


@pytest.mark.parametrize("f_series, ratio", [(6e9, 5 / 6), (4e9, 5 / 4)])
def test_tanks_apart_both_ways(f_series, ratio):
    found = figures(tank.analyse(*ideal_tanks(f_series=f_series)))
    assert found["f_series_ghz"] == pytest.approx(f_series / 1e9, abs=0.005)
    assert found["tank_ratio"] == pytest.approx(ratio, abs=2e-3)
    assert max(found["power_low"], found["power_high"]) < 0.99


def test_no_split_without_resistance_ratio():
    with pytest.raises(MeasurementError):
        tank.analyse(*ideal_tanks(r1=40.0))


def test_cut_moves_cc_to_its_own_port():
    core, top = tank.cut_interstage(CORE, TOP, "/tmp/cut.spice")
    assert "xcc XT XC cap_cmim" in core
    assert ".subckt lna_core RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y XT" in core
    assert ".include /tmp/cut.spice" in top
    assert ".subckt lna_top RFIN RFOUT IREF GAIN PD VDD VSS X XT" in top
    assert "xcore RFIN RFOUT IREF GAIN PD VDD VSS S1 X XC G2 S2 Y XT lna_core" in top


def test_cut_needs_the_interstage_capacitor():
    with pytest.raises(MeasurementError):
        tank.cut_interstage(CORE.replace("xcc X XC", "xcc X Y"), TOP, "/tmp/cut.spice")


def test_impedance_file_checks(tmp_path):
    with pytest.raises(MeasurementError):
        tank.read_impedances(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 1 1e9 2 1e9 3\n2e9 1 2e9 2 2e9 3\n3e9 1 3e9 2 3e9 3\n")
    with pytest.raises(MeasurementError):
        tank.read_impedances(garbled)
