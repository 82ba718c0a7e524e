import os
import sys

import klayout.db as db


class CompareError(RuntimeError):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise CompareError(f"{path} has {len(layout.top_cells())} top cells, not one")
    return layout


def shapes(layout, cell):
    """Every layer of a cell with its sub-cells, merged, keyed by layer and datatype."""
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            result[(info.layer, info.datatype)] = (region, layout.dbu)
    return result


def differences(placed, reference):
    """Layers on which a placed cell differs from its own GDS, with the area
    of the difference in um2."""
    found = []
    for layer in sorted(set(placed) | set(reference)):
        dbu = (placed.get(layer) or reference.get(layer))[1]
        mine = placed.get(layer, (db.Region(), dbu))[0]
        theirs = reference.get(layer, (db.Region(), dbu))[0]
        xor = mine ^ theirs
        if not xor.is_empty():
            found.append((layer, xor.area() * dbu * dbu))
    return found


def compare(top_path, folder):
    """Checks that every sub-cell placed in the top cell equals the GDS that its
    generator wrote, layer by layer, and returns the names compared."""
    layout = read(top_path)
    top = layout.top_cells()[0]
    children = sorted({layout.cell(instance.cell_index).name for instance in top.each_inst()})
    if not children:
        raise CompareError(f"{top_path}: {top.name} places no sub-cell")
    for name in children:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise CompareError(f"{top_path}: sub-cell {name} has no GDS {path}")
        reference = read(path)
        if abs(reference.dbu - layout.dbu) > 1e-12:
            raise CompareError(f"{path}: database unit {reference.dbu} differs from {layout.dbu}")
        found = differences(shapes(layout, layout.cell(name)),
                            shapes(reference, reference.top_cells()[0]))
        if found:
            text = ", ".join(f"{layer}/{datatype} ({area:.3g} um2)" for (layer, datatype), area in found)
            raise CompareError(f"{top_path}: sub-cell {name} differs from {path} on {text}")
    return children


def main(arguments):
    if len(arguments) != 2:
        print("usage: compare_cells.py TOP.gds GDS_FOLDER", file=sys.stderr)
        return 2
    try:
        children = compare(*arguments)
    except CompareError as error:
        print(f"compare_cells: {error}", file=sys.stderr)
        return 1
    print(f"compare_cells: {len(children)} sub-cells equal their own GDS: {' '.join(children)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
