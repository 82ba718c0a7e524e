import os
import sys

import numpy

# run as a script from the project root, so the root goes on the path
if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from spec.ac import SCALE, SweepError, at_design_frequency, complex_column
from spec.waves import post

DATA_FILE = "nodecap.dat"
# figure of each pair of nodes, printed for the first node and then the second
PAIRS = (
    (("sa", "sb"), "cs_ff"),
    (("na", "nb"), "cn_ff"),
    (("xa", "xb"), "cx_ff"),
)
PARTS = ("re", "im", "arm")


def pairs_in(names):
    """The pairs whose columns the file holds, each whole."""
    known = {node for nodes, _ in PAIRS for node in nodes}
    parts = {}
    for name in names:
        node, _, part = name.rpartition("_")
        if node not in known or part not in PARTS:
            raise SweepError(f"column {name} belongs to no known node")
        parts.setdefault(node, set()).add(part)
    for node, found in parts.items():
        missing = [f"{node}_{part}" for part in PARTS if part not in found]
        if missing:
            raise SweepError(f"node {node} lacks {', '.join(missing)}")
    result = []
    for nodes, figure in PAIRS:
        present = [node for node in nodes if node in parts]
        if len(present) == 1:
            raise SweepError(f"node {present[0]} has no partner in {' and '.join(nodes)}")
        if present:
            result.append((nodes, figure))
    if not result:
        raise SweepError("the file holds no pair of nodes")
    return result


def capacitance(frequency, columns, node):
    """Im(Y)/omega of the node at 6 MHz less its arms, in F, with Y = 1/V for
    the 1 A that the deck injects."""
    voltage = complex_column(columns, node)
    if numpy.any(voltage == 0):
        raise SweepError(f"node {node} has zero voltage")
    # a voltage near the smallest float overflows, which the check below reports
    with numpy.errstate(over="ignore", invalid="ignore"):
        values = numpy.imag(1.0 / voltage) / (2 * numpy.pi * frequency) - columns[f"{node}_arm"]
    if not numpy.all(numpy.isfinite(values)):
        raise SweepError(f"node {node} has a capacitance that is not a finite number")
    return at_design_frequency(frequency, values)


def figures(frequency, columns):
    """Each pair's capacitances in fF, and where both the gate and the output
    nodes are measured, each half's load cx + cn/2, which the frequency sees."""
    pairs = pairs_in(columns)
    values = {node: 1e15 * capacitance(frequency, columns, node)
              for nodes, _ in pairs for node in nodes}
    result = [(figure, values[node]) for nodes, figure in pairs for node in nodes]
    if {"na", "xa"} <= values.keys():
        result += [("load_ff", values[f"x{half}"] + 0.5 * values[f"n{half}"]) for half in "ab"]
    return result


def main(arguments):
    return post("nodecap", arguments, DATA_FILE, SCALE, None, figures, (SweepError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
