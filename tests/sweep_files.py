import numpy

DAMAGES = ("missing", "empty", "header_only", "truncated", "garbled")


def log_sweep(start, stop, per_decade=20):
    count = int(round(numpy.log10(stop / start) * per_decade)) + 1
    return numpy.geomspace(start, stop, count)


def complex_columns(name, values):
    values = numpy.asarray(values, dtype=complex)
    return {f"{name}_re": values.real, f"{name}_im": values.imag}


def write_sweep(path, frequency, columns):
    """A wrdata file as the AC decks write it: frequency, then one real column per vector."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(["frequency", *columns]) + "\n")
        for index, value in enumerate(frequency):
            fields = [value] + [column[index] for column in columns.values()]
            handle.write(" ".join(f"{field:.9e}" for field in fields) + "\n")
    return path


def damage(path, kind):
    """The file at PATH spoilt as KIND, one of DAMAGES."""
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "header_only":
        path.write_text(lines[0] + "\n")
    elif kind == "truncated":
        # cut inside a row, as a writer that stopped early leaves it
        middle = len(lines) // 2
        kept = lines[:middle] + [lines[middle].rsplit(" ", 1)[0]]
        path.write_text("\n".join(kept))
    elif kind == "garbled":
        fields = lines[2].split()
        fields[1] = fields[1].replace("e", "x", 1)
        lines[2] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    else:
        raise ValueError(kind)
    return path


def figure_lines(text):
    """(name, value) of every printed line in order, since a name may repeat."""
    result = []
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        result.append((name, float(number)))
    return result


def run(module, capsys, path):
    status = module.main([str(path)])
    captured = capsys.readouterr()
    return status, figure_lines(captured.out), captured.err
