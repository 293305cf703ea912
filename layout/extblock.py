# Adds EXTBlock (111/0) over each poly resistor of a GDS that has none: Magic writes rppd
# (and rhigh) without it. Magic writes a resistor's body as PolyRes (128/0) and its two
# contact heads as GatPoly (5/0); the new EXTBlock encloses both by 0.18 um (the kit's
# rule Rppd.d). Run by `make layout` after Magic, in KLayout's batch mode:
#   klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
# The file is rewritten in place; a resistor that already has EXTBlock is left alone.
import klayout.db as db

ENCLOSURE_UM = 0.18

layout = db.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
top = layout.top_cell()
poly, res, ext = (layout.layer(n, 0) for n in (5, 128, 111))
resistors = db.Region(top.begin_shapes_rec(res))
covered = db.Region(top.begin_shapes_rec(ext))
bodies = (db.Region(top.begin_shapes_rec(poly)) + resistors).merged().interacting(resistors - covered)
top.shapes(ext).insert(bodies.sized(round(ENCLOSURE_UM / layout.dbu)))
layout.write(gds)  # noqa: F821
print(f"extblock: {bodies.count()} resistor(s) given EXTBlock in {gds}")  # noqa: F821
