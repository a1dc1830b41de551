#!/usr/bin/env python3
"""Generate xschem/lna_bias.sch and .sym: python3 gen_bias.py [out_dir] [name=value ...]"""
import os
import sys

from schgen import parse_arguments, schematic, symbol

P = dict(ng_ref=14, ng_turn=6, ng_casbias_n=2, ng_casbias_p=6, ng_ncas_p=3, ng_pref=18,
         ng_cg=46, ng_cs=19, ng_csg=33, ng_sf=31,
         pull_l="6u", l_rcg="66.9e-6", w_rcs="20e-6", l_rcs="0.88e-6", l_rpcas="21e-6",
         pmos_l="0.5u", pcascode_l="0.2u", nmos_l="2u", cascode_l="0.5u")
OUT_DIR = parse_arguments(sys.argv[1:], os.path.dirname(os.path.dirname(os.path.abspath(__file__))), P)

UNIT_UA = 100 / P["ng_ref"] * P["ng_turn"] / P["ng_pref"]


def mos(kind, name, drain, gate, source, w, l, ng, note):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return [kind, name, {"D": drain, "G": gate, "S": source, "B": bulk},
            {"w": w, "l": l, "ng": str(ng)}, note]


def pmos_width(ng):
    return f"{8 * ng}u"


def nmos_width(ng):
    return f"{2 * ng}u"


def units(ng):
    return f"{ng} units ({ng * UNIT_UA:.0f} uA)"


def mirror(name, middle, drain, ng, note, cascode_note, cascode_gate="pcas"):
    """A PMOS mirror finger group from pgate and its cascode, named NAME and NAMEc."""
    return [mos("pmos", name, middle, "pgate", "VDD", pmos_width(ng), P["pmos_l"], ng, note),
            mos("pmos", name + "c", drain, cascode_gate, middle, pmos_width(ng), P["pcascode_l"], ng, cascode_note)]


# control
logic = [
    mos("pmos", "MP_pull_pd", "PD", "VSS", "VDD", "0.15u", P["pull_l"], 1,
        "Weak pull-up, about 1 uA at tt (0.5 to 1.6 uA).\nAn open PD pin powers the IP down."),
    mos("pmos", "MP_pull_gain", "GAIN", "VSS", "VDD", "0.15u", P["pull_l"], 1,
        "Same pull-up, an open GAIN pin gives high gain"),
    mos("pmos", "MP_run", "run", "PD", "VDD", "1u", "0.13u", 1, "PD inverters, minimum size"),
    mos("nmos", "MN_run", "run", "PD", "VSS", "0.5u", "0.13u", 1, "run is high while the bias is on"),
    mos("pmos", "MP_down", "down", "run", "VDD", "1u", "0.13u", 1, "Drives the five power-down pulls"),
    mos("nmos", "MN_down", "down", "run", "VSS", "0.5u", "0.13u", 1, "down is high in power-down"),
    mos("pmos", "MP_low", "gain_low", "GAIN", "VDD", "1u", "0.13u", 1, "GAIN inverters, minimum size"),
    mos("nmos", "MN_low", "gain_low", "GAIN", "VSS", "0.5u", "0.13u", 1, "gain_low is high in low gain"),
    mos("pmos", "MP_high", "gain_high", "gain_low", "VDD", "1u", "0.13u", 1, "Buffered GAIN"),
    mos("nmos", "MN_high", "gain_high", "gain_low", "VSS", "0.5u", "0.13u", 1,
        "for the cascode gate switch"),
]

# reference and cascode bias
reference = [
    mos("nmos", "MN_ref", "IREF", "IREF", "VSS", nmos_width(P["ng_ref"]), P["nmos_l"], P["ng_ref"],
        f"IREF diode, {P['ng_ref']} unit fingers of 2u/2u ({100 / P['ng_ref']:.1f} uA each).\n"
        "Long L for matching, 0.43 V at tt, 0.48 V at ss, -20 C."),
    mos("nmos", "MN_iref_off", "IREF", "down", "VSS", "2u", "0.13u", 1,
        "Takes the 100 uA in power-down,\nthe pin stays below 50 mV"),
    mos("nmos", "MN_turn", "turn_mid", "IREF", "VSS", nmos_width(P["ng_turn"]), P["nmos_l"], P["ng_turn"],
        f"Turnaround, {P['ng_turn']} fingers ({100 / P['ng_ref'] * P['ng_turn']:.1f} uA) into MP_ref.\n"
        "This current slews pgate after power-down, about 30 ns."),
    mos("nmos", "MN_turnc", "pgate", "ncas", "turn_mid", nmos_width(P["ng_turn"]), P["cascode_l"], P["ng_turn"],
        "Cascode, holds the MN_turn drain near one Vgs\nlike MN_ref. Uncascoded, the ratio moved 10 %."),
    mos("pmos", "MP_ncas", "ncas", "pcas_top", "VDD", pmos_width(P["ng_ncas_p"]), P["pcascode_l"], P["ng_ncas_p"],
        "Half of MP_casbias (7.1 uA), feeds the ncas stack.\nMay leave saturation at 1.08 V, which only\nlowers ncas a little."),
    mos("nmos", "MN_ncas", "ncas", "ncas", "ncas_mid", "2u", P["cascode_l"], 1, "One cascode finger, diode"),
    mos("nmos", "MN_ncas_low", "ncas_mid", "ncas_mid", "VSS", "4u", P["nmos_l"], 2,
        "Two reference fingers, so MN_turn sits 20 mV\nbelow MN_ref and MN_turnc keeps its margin.\n"
        "A separate branch, IREF stays a single diode."),
    mos("nmos", "MN_casbias", "pcas", "IREF", "VSS", nmos_width(P["ng_casbias_n"]), P["nmos_l"], P["ng_casbias_n"],
        f"PMOS cascode bias branch, {P['ng_casbias_n']} fingers ({100 / P['ng_ref'] * P['ng_casbias_n']:.1f} uA).\n"
        "Two, so R_pcas can be halved and pcas settles faster."),
    mos("pmos", "MP_casbias", "pcas_top", "pcas_top", "VDD", pmos_width(P["ng_casbias_p"]), P["pcascode_l"], P["ng_casbias_p"],
        "Diode at the mirror finger density (2.4 uA per finger).\n"
        "L of 0.2u like the cascodes, so their Vgs match."),
    ["rppd", "R_pcas", {"P": "pcas_top", "M": "pcas"}, {"w": "0.5e-6", "l": P["l_rpcas"]},
     "About 11 kohm. Its drop sets the mirror Vds near 0.14 V\nfor any VDD. Every mirror device is saturated at ss,\n"
     "1.08 V, -20 C with 19 mV to spare. At ss, 85 C the\nmirrors are at the edge of saturation."],
    *mirror("MP_ref", "ref_mid", "pgate", P["ng_pref"],
            f"PMOS reference, {P['ng_pref']} unit fingers of 8u/0.5u.\nThe unit ({UNIT_UA:.2f} uA) is the step of every output.\n"
            "Weak inversion keeps Vdsat near 0.11 V.",
            "Cascode, same fingers as MP_ref. Every PMOS cascode has\nL of 0.2u, which needs no matching and puts less\ngate charge on pcas at power-up."),
    mos("pmos", "MP_pgate_off", "pgate", "run", "VDD", "1u", "0.13u", 1, "Power-down cuts the PMOS mirrors"),
    mos("pmos", "MP_pcas_off", "pcas_top", "run", "VDD", "1u", "0.13u", 1, "and the cascode bias"),
]

# CG and SF lines
cg_sf = [
    mos("pmos", "MP_cg", "cg_rep", "pgate", "VDD", pmos_width(P["ng_cg"]), P["pmos_l"], P["ng_cg"],
        f"CG replica current, {units(P['ng_cg'])}. Set M1 current here.\n"
        "No cascode, the replica sits only 0.2 V below VDD at ss, 1.08 V,\n-20 C, which leaves room for one device."),
    mos("nmos", "MN_cg_rep", "cg_rep", "cg_rep", "cg_src", "2u", "0.13u", 1,
        "CG replica, one 2 um finger of M1 (1/42)"),
    ["rsil", "R_cg", {"P": "cg_src", "M": "VSS"}, {"w": "0.5e-6", "l": P["l_rcg"]},
     "About 0.93 kohm, so the replica drops what 5.1 mA\ndrops in the 21 ohm of Ls1. Silicided poly, because its\n"
     "3.1e-3/K follows the coil's 3.8e-3/K (rppd 0.17e-3/K).\n"
     "The 14 % sheet spread moves M1 by about 6 %\nbetween wcs and bcs."],
    ["rppd", "R_filter_cg", {"P": "cg_rep", "M": "VBCG"}, {"w": "0.5e-6", "l": "3.6e-6"},
     "2 kohm with the 5 pF bypass filters the mirror\nnoise off the CG gate (16 MHz corner)"],
    mos("nmos", "MN_cg_off", "VBCG", "down", "VSS", "2u", "0.13u", 1,
        "Power-down pull, empties the 5 pF bypass"),
    *mirror("MP_sf", "sf_mid", "sf_rep", P["ng_sf"],
            f"SF sink replica current, {units(P['ng_sf'])}.\nSet M4 current here, keep MP_sfc equal.",
            "Cascode, same fingers as MP_sf"),
    mos("nmos", "MN_sf_rep", "sf_rep", "sf_rep", "VSS", "1u", "0.2u", 1,
        "M4 replica, one 1 um finger (1/48 of M4)"),
    ["rppd", "R_filter_sf", {"P": "sf_rep", "M": "VBSF"}, {"w": "0.5e-6", "l": "9.3e-6"},
     "5 kohm with the 2 pF bypass keeps the mirror\nnoise off the sink"],
    mos("nmos", "MN_sf_off", "VBSF", "down", "VSS", "2u", "0.13u", 1, "Power-down pull"),
]

# CS line and gain step
cs = [
    *mirror("MP_cs", "cs_mid", "VBCS", P["ng_cs"],
            f"CS replica current in low gain, {units(P['ng_cs'])}",
            "Cascode, same fingers as MP_cs"),
    *mirror("MP_csg", "csg_mid", "VBCS", P["ng_csg"],
            f"Extra CS current in high gain, {units(P['ng_csg'])}.\nMore than MP_cs because M2 current is not\nproportional to the replica current.",
            "Cascode, switched off at its gate\nso the switch costs no headroom", cascode_gate="pcas_gain"),
    mos("nmos", "MN_gain_pass", "pcas", "gain_high", "pcas_gain", "1u", "0.13u", 1,
        "Gain switch, passes pcas in high gain.\nBoth halves, because pcas is near VDD/2."),
    mos("pmos", "MP_gain_pass", "pcas_gain", "gain_low", "pcas", "1u", "0.13u", 1, "Gain switch, PMOS half"),
    mos("pmos", "MP_gain_off", "pcas_gain", "gain_high", "VDD", "1u", "0.13u", 1,
        "Turns MP_csgc off in low gain"),
    mos("nmos", "MN_cs_rep", "VBCS", "VBCS", "cs_src", "2u", "0.13u", 1,
        "CS replica, one 2 um finger of M2 (1/34)"),
    ["rppd", "R_cs", {"P": "cs_src", "M": "VSS"}, {"w": P["w_rcs"], "l": P["l_rcs"]},
     "About 15 ohm, scaled from the 0.5 ohm of Ls2,\nso the replica drop equals the coil drop"],
    mos("nmos", "MN_cs_off", "VBCS", "down", "VSS", "2u", "0.13u", 1, "Power-down pull"),
]

# wire loads
loads = [
    ["capa", "C_wire_vbcg", {"P": "VBCG", "M": "VSS"}, {"value": "10f"}, "Wire load estimate, line to M1"],
    ["capa", "C_wire_vbcs", {"P": "VBCS", "M": "VSS"}, {"value": "10f"}, "Wire load estimate, line to M2"],
    ["capa", "C_wire_vbsf", {"P": "VBSF", "M": "VSS"}, {"value": "10f"}, "Wire load estimate, line to M4"],
    ["capa", "C_wire_pgate", {"P": "pgate", "M": "VSS"}, {"value": "5f"}, "Wire load estimate"],
    ["capa", "C_wire_pcas", {"P": "pcas", "M": "VSS"}, {"value": "5f"}, "Wire load estimate"],
    ["capa", "C_wire_ncas", {"P": "ncas", "M": "VSS"}, {"value": "3f"}, "Wire load estimate"],
]

columns = [("Control", logic), ("Reference and cascode bias", reference),
           ("CG and SF bias", cg_sf), ("CS bias and gain switch", cs), ("Wire loads", loads)]
texts = [(-420, -260, "LNA bias, replica bias lines from the 100 uA reference", 0.3),
         (-420, -225, "Generated by xschem/gen/gen_bias.py, do not edit by hand", 0.2)]
devices = []
for column, (title, items) in enumerate(columns):
    x = column * 800
    texts.append((x - 40, -150, title, 0.3))
    for row, (kind, name, nets, params, note) in enumerate(items):
        devices.append((kind, name, nets, params, x, row * 220, note))

ports = [("IREF", "in"), ("GAIN", "in"), ("PD", "in"), ("VBCG", "out"), ("VBCS", "out"),
         ("VBSF", "out"), ("VDD", "io"), ("VSS", "io")]
schematic(os.path.join(OUT_DIR, "lna_bias.sch"), ports, devices, texts)
symbol(os.path.join(OUT_DIR, "lna_bias.sym"), [("IREF", "in"), ("GAIN", "in"), ("PD", "in")],
       [("VBCG", "out"), ("VBCS", "out"), ("VBSF", "out"), ("VDD", "inout"), ("VSS", "inout")],
       "lna_bias")
