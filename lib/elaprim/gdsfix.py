import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) off rppd, and on rsil it stops short of the
# PolyRes marker; the kit's LVS deck needs it over every resistor's whole poly,
# which is covered here with the 0.18 um margin that Magic gives rsil.
GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"gdsfix: cannot read {path}: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"gdsfix: {path} has {len(layout.top_cells())} top cells, not one")
    margin = int(round(MARGIN_UM / layout.dbu))
    extblock = layout.layer(*EXTBLOCK)

    # Magic reads a device from the shapes of one cell, so the layer goes
    # into the cell that holds each body.
    for cell in layout.each_cell():
        def region(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(cell.shapes(index)).merged()

        # Magic writes the body on PolyRes alone and the heads on GatPoly
        poly = (region(GATPOLY) + region(POLYRES)).merged()
        bodies = poly.interacting(region(POLYRES))
        if bodies.is_empty():
            continue
        rppd = bodies.interacting(region(PSD)).interacting(region(SALBLOCK))
        overlap = rppd & region(NSD)
        if not overlap.is_empty():
            sys.exit(f"gdsfix: nSD covers an rppd body of {cell.name} in {path} at {overlap.bbox()}")
        merged = (bodies.sized(margin) + region(EXTBLOCK)).merged()
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(merged)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gdsfix.py CELL.gds")
    main(sys.argv[1])
