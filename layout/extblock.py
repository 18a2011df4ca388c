# ----------------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd resistors of a GDS
# ----------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), and without it extraction
# finds no resistor. The block covers GatPoly and PolyRes of each rppd,
# grown by 0.18 um: over GatPoly alone the body stays bare.

import pya

layout = pya.Layout()
layout.read(gds)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    body = pya.Region(cell.begin_shapes_rec(polyres))
    if body.is_empty() or not cell.name.startswith("rppd"):
        continue
    poly = pya.Region(cell.begin_shapes_rec(gatpoly))
    cell.shapes(extblock).insert((poly + body).merged().sized(grow))

layout.write(gds)
