"""Add the poly-resistor marker layers that Magic leaves out of its GDS."""

import sys

import klayout.db as db

# SG13G2 layer table: GatPoly, nSD, pSD, PolyRes, EXTBlock
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_MARGIN_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
gatpoly, nsd, psd, polyres, extblock = (layout.layer(*pair) for pair in (GATPOLY, NSD, PSD, POLYRES, EXTBLOCK))
margin = round(EXTBLOCK_MARGIN_UM / layout.dbu)

# Magic names each generated resistor cell after its device (rppd_..., rhigh_...)
for cell in layout.each_cell():
    device = cell.name.split("_")[0]
    if device not in ("rppd", "rhigh"):
        continue
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"res_markers: {cell.name} has no PolyRes")
    heads = db.Region(cell.shapes(gatpoly)).interacting(body)
    cell.shapes(extblock).insert((heads + body).merged().sized(margin))

    # rhigh is rppd with nSD over the same implant window
    if device == "rhigh":
        window = db.Region(cell.shapes(psd)).overlapping(body)
        if window.is_empty():
            sys.exit(f"res_markers: {cell.name} has no pSD over its body")
        cell.shapes(nsd).insert(window)

layout.write(target)
