import os
import sys

import numpy

MINIMUM_ROWS = 2


class WaveError(ValueError):
    pass


def read_table(path, scale, names):
    """Scale and named columns of an ngspice wrdata file.

    The deck writes it with wr_singlescale and wr_vecnames, so the first line
    names the scale and then every vector. Every value must be a finite
    number and the scale must rise strictly. With names None every column
    after the scale is returned.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WaveError("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"unreadable: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveError("empty")

    # header
    number, header = lines[0]
    if header[0] != scale:
        raise WaveError(f"line {number}: header does not start with '{scale}'")
    if len(set(header)) != len(header):
        raise WaveError(f"line {number}: header repeats a name")
    if names is None:
        names = header[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"line {number}: header lacks {', '.join(missing)}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveError(f"line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"line {number}: not a number in '{' '.join(fields)}'") from None
    if len(rows) < MINIMUM_ROWS:
        raise WaveError(f"{len(rows)} rows of data, at least {MINIMUM_ROWS} needed")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError("a value is not a finite number")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise WaveError(f"{scale} does not rise strictly")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def data_path(arguments, name, program):
    """The data file named on the command line, or NAME in $SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise WaveError(f"usage: {program} [DATA]")
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no data file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def run_folder(program, arguments):
    """The run folder named on the command line, or $SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise WaveError(f"usage: {program}.py [FOLDER]")
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("no folder given and SIGNOFF_DIR is not set")
    return folder


def read_files(folder, readers):
    """What each reader of READERS, (file name, reader) pairs, makes of its
    file in FOLDER. A bad file raises WaveError with its path."""
    data = []
    for name, reader in readers:
        path = os.path.join(folder, name)
        try:
            data.append(reader(path))
        except WaveError as error:
            raise WaveError(f"{path}: {error}") from None
    return data


def print_figures(program, folder, values, reasons, digits=6):
    """Each figure that has a value, then the reason of each that has none."""
    for name, value in values.items():
        print(f"{name} = {value:.{digits}g}")
    for name, reason in reasons.items():
        print(f"{program}: {folder}: {name} has no value: {reason}", file=sys.stderr)


def post(program, arguments, data_file, scale, names, compute, errors, digits=4):
    """Main of a post script: reads the table, prints each figure that compute
    returns as (name, value) pairs, and returns the exit status: 2 for a bad
    command line, 1 for a bad file or a figure that can't be computed."""
    try:
        path = data_path(arguments, data_file, f"{program}.py")
    except WaveError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    try:
        scale_values, columns = read_table(path, scale, names)
        figures = compute(scale_values, columns)
    except (WaveError, *errors) as error:
        print(f"{program}: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.{digits}g}")
    return 0
