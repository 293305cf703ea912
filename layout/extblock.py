# Adds what Magic leaves out of the kit's poly resistors in a GDS: EXTBlock (111/0) over
# each poly resistor that has none (rppd and rhigh), and nSD (7/0) over each rhigh. Magic
# writes a resistor's body as PolyRes (128/0) and its two contact heads as GatPoly (5/0);
# the new EXTBlock encloses both by 0.18 um (the kit's rule Rppd.d). An rhigh is pSD and
# nSD together over the resistor (the kit's KLayout PCell draws them alike): the nSD is a
# copy of the pSD in each cell that the generator named rhigh_*. Run by `make layout`
# after Magic, in KLayout's batch mode:
#   klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
# The file is rewritten in place; a resistor that already has the layer is left alone.
import klayout.db as db

ENCLOSURE_UM = 0.18

layout = db.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
top = layout.top_cell()
poly, res, ext, psd, nsd = (layout.layer(n, 0) for n in (5, 128, 111, 14, 7))
resistors = db.Region(top.begin_shapes_rec(res))
covered = db.Region(top.begin_shapes_rec(ext))
bodies = (db.Region(top.begin_shapes_rec(poly)) + resistors).merged().interacting(resistors - covered)
top.shapes(ext).insert(bodies.sized(round(ENCLOSURE_UM / layout.dbu)))
rhigh = 0
for cell in layout.each_cell():
    if cell.name.startswith("rhigh") and cell.shapes(nsd).is_empty():
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
        rhigh += 1
layout.write(gds)  # noqa: F821
print(f"extblock: {bodies.count()} resistor(s) given EXTBlock, {rhigh} rhigh cell(s) given nSD in {gds}")  # noqa: F821
