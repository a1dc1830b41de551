"""Saturation margins read from ngspice's `show` output."""

import pytest

from lna import headroom
from lna.rf import MeasurementError

LEAVES = """\
**.subckt lna_sf Y OUT VBSF VDD VSS
XM3[1] VDD Y OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1
XM4 OUT VBSF VSS VSS sg13_lv_nmos w=144u l=0.2u ng=72 m=1
**.ends
.subckt lna_bias IREF GAIN PD VBCG VBCS VBSF VDD VSS
X0 pgate pgate VDD VDD sg13_lv_pmos ad=1p pd=4u
+ as=1p ps=4u w=8u l=0.5u
XR1 a b VSS rppd w=0.5e-6 l=3e-6
.ends
"""


def block(name, vsat, ids):
    return (f"headroom device {name}\n PSP103VA: A simulator independent device\n"
            f"     device {name[:20]}\n       vsat {vsat:>20}\n        ids {ids:>20}\n")


def test_devices_follow_the_core(tmp_path):
    found = headroom.devices(LEAVES)
    paths = [path for path, _, _ in found]
    assert paths == ["n.xdut.xcore.xsf.xm3[1].nsg13_lv_nmos", "n.xdut.xcore.xsf.xm4.nsg13_lv_nmos",
                     "n.xdut.xcore.xbias.x0.nsg13_lv_pmos"]
    assert found[1][2] == ["OUT", "VBSF", "VSS"]
    assert found[2][2] == ["pgate", "pgate", "VDD"]


def test_devices_need_mos():
    with pytest.raises(MeasurementError):
        headroom.devices(".subckt lna_sf Y OUT VBSF VDD VSS\nR1 Y OUT 1k\n.ends\n")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_of_conducting_devices(order):
    found = [("a", "xsf.xm4", ["OUT", "VBSF", "VSS"]), ("b", "xbias.x0", ["p", "p", "VDD"]),
             ("c", "xgsw.xm_switch", ["tail", "g", "VSS"])][::order]
    text = block("a", "0.12", "3e-3") + block("b", "0.07", "4e-5") + block("c", "-0.4", "1e-9")
    values = headroom.parse_show(text, ["a", "b", "c"])

    (margin, label, _), count = headroom.worst_margin(found, values)
    assert margin == pytest.approx(0.07)
    assert label == "xbias.x0"
    assert count == 2


def test_margins_printed_in_mv():
    found = [("a", "xsf.xm4", ["OUT", "VBSF", "VSS"]), ("b", "xbias.x0", ["p", "p", "VDD"])]
    values = headroom.parse_show(block("a", "0.12", "3e-3") + block("b", "-0.015", "4e-5"), ["a", "b"])
    lines = headroom.measure(found, values)
    assert lines[0] == "margin_min_mv = -15.0000"
    assert "margin_bias_mv = -15.0000" in lines
    assert "margin_sf_mv = 120.0000" in lines


def test_nothing_conducts():
    values = headroom.parse_show(block("a", "0.2", "1e-12"), ["a"])
    with pytest.raises(MeasurementError):
        headroom.worst_margin([("a", "xsf.xm4", ["OUT", "VBSF", "VSS"])], values)


@pytest.mark.parametrize("text", [
    block("a", "0.1", "1e-3"),
    block("a", "0.1", "1e-3").replace("vsat", "vdss"),
    block("a", "?????", "1e-3") + block("b", "0.1", "1e-3"),
    "",
], ids=["device missing", "no vsat", "unreadable value", "empty"])
def test_bad_show_output_fails(text):
    with pytest.raises(MeasurementError):
        headroom.parse_show(text, ["a", "b"])


def test_command_needs_signoff_environment(run_module):
    result = run_module("lna.headroom")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr
