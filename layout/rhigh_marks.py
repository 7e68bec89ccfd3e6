"""Add nSD (7/0) and EXTBlock (111/0) over every rhigh of a GDS that Magic wrote, in place: rhigh_marks.py GDS."""

import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def mark(layout, cell):
    # Magic writes rhigh and rppd alike, as PolyRes under SalBlock and pSD; only nSD would
    # tell them apart. Every such body is taken as rhigh, because no cell here draws rppd.
    bodies = flat(layout, cell, POLYRES) & flat(layout, cell, SALBLOCK) & flat(layout, cell, PSD)
    if bodies.is_empty():
        return 0, 0.0

    # The kit's DRC deck finds rhigh where EXTBlock, pSD and nSD overlap over poly. Its rules
    # Rhi.b (pSD and nSD identical), Rhi.c and Rhi.e (0.18 um of pSD, nSD and EXTBlock around
    # the poly) are met by one outline for all three, which is how the kit's rhigh PCell for
    # KLayout draws them. Magic's pSD around the body is already the poly grown by 0.18 um,
    # merged across the pieces of an array, so nSD and EXTBlock copy that outline.
    outline = flat(layout, cell, PSD).interacting(bodies)

    # Where that pSD has run into a tap or a source, the copy would put nSD over p+ diffusion.
    # Stop instead: the resistor must be drawn clear of other pSD (EXTB.c wants 0.31 um).
    diffusion = outline & flat(layout, cell, ACTIV)
    if not diffusion.is_empty():
        box = diffusion.bbox().to_dtype(layout.dbu)
        raise SystemExit(f"rhigh_marks: the pSD of a rhigh in {cell.name} also covers diffusion at {box}")

    area = 0.0
    for layer in (NSD, EXTBLOCK):
        added = outline - flat(layout, cell, layer)
        cell.shapes(layout.layer(*layer)).insert(added)
        area += added.area() * layout.dbu ** 2
    return bodies.count(), area


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: rhigh_marks.py GDS")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    for cell in layout.top_cells():
        count, area = mark(layout, cell)
        print(f"rhigh_marks: {cell.name}: {count} rhigh bodies, {area:.1f} um2 of nSD and EXTBlock added")
    layout.write(path)


if __name__ == "__main__":
    main()
