import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lib" / "elaprim"))
from gdsfix import EXTBLOCK, GATPOLY, NSD, POLYRES, PSD, SALBLOCK  # noqa: E402


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"{path}: unreadable: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"{path}: {len(layout.top_cells())} top cells")
    top = layout.top_cells()[0]
    resistors = region(layout, top, POLYRES)
    bare = resistors - region(layout, top, EXTBLOCK)
    if not bare.is_empty():
        sys.exit(f"{path}: resistor without EXTBlock at {bare.bbox()}")
    poly = (region(layout, top, GATPOLY) + resistors).merged().interacting(resistors)
    rppd = poly.interacting(region(layout, top, PSD)).interacting(region(layout, top, SALBLOCK))
    covered = rppd & region(layout, top, NSD)
    if not covered.is_empty():
        sys.exit(f"{path}: nSD over an rppd body at {covered.bbox()}")
    print(f"{path}: {resistors.count()} resistors, EXTBlock on each, no nSD on rppd")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_layers.py CELL.gds")
    main(sys.argv[1])
