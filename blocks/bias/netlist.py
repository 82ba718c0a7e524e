import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "bias_gen"
SCHEMATIC = os.path.join(ROOT, "blocks", "bias", f"{CELL}.sch")
RCFILE = os.path.join(ROOT, "blocks", "bias", "xschemrc")
# xschem's own port and label symbols, which make no instance
DRAWING_SYMBOLS = {"iopin.sym", "ipin.sym", "opin.sym", "lab_pin.sym"}


class NetlistError(RuntimeError):
    pass


def schematic_instances(text):
    """Instance name and cell of every library symbol placed in the schematic."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^C \{([^}]+)\} \S+ \S+ \S+ \S+ \{name=(\S+?)[\s}]", line)
        if match and match.group(1) not in DRAWING_SYMBOLS:
            found.append((match.group(2), os.path.splitext(os.path.basename(match.group(1)))[0]))
    if not found:
        raise NetlistError("the schematic places no library cell")
    return found


def netlist_instances(netlist, wanted):
    """Checks that xschem wrote a line for every placed cell, and returns the
    cells in the order of their first use."""
    if re.search(r"IS MISSING", netlist):
        missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", netlist, re.M)
        names = ", ".join(f"{cell} ({instance})" for instance, cell in missing) or "a symbol"
        raise NetlistError(f"xschem found no symbol for {names}: run make cells")
    if not re.search(rf"^\.subckt {CELL} ", netlist, re.M) or not re.search(r"^\.ends\b", netlist, re.M):
        raise NetlistError(f"xschem wrote no .subckt {CELL} ... .ends")
    cells = []
    for instance, cell in wanted:
        match = re.search(rf"^{re.escape(instance)} (.*)$", netlist, re.M)
        if not match or match.group(1).split()[-1] != cell:
            raise NetlistError(f"xschem wrote no line for {instance} of {cell}")
        if cell not in cells:
            cells.append(cell)
    return cells


def cell_text(folder, cell):
    path = os.path.join(folder, f"{cell}.spice")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}; run make cells") from None
    if not re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M) \
            or not re.search(rf"^\.ends\b", text, re.M):
        raise NetlistError(f"{path} holds no whole .subckt {cell}")
    return text


def assemble(netlist, wanted, folder):
    cells = netlist_instances(netlist, wanted)
    parts = [netlist.rstrip("\n") + "\n"]
    for cell in cells:
        parts.append(cell_text(folder, cell).rstrip("\n") + "\n")
    return "\n".join(parts)


def run_xschem(schematic, scratch, symbols):
    # xschem wants a folder of its own in HOME, so it gets a scratch one
    home = os.path.join(scratch, "home")
    os.makedirs(os.path.join(home, ".xschem"))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE,
               "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1",
               "-o", scratch, schematic]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=120,
                             env=dict(os.environ, HOME=home, ELAPRIM_SYMBOLS=symbols))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NetlistError(f"xschem did not run: {error}") from None
    path = os.path.join(scratch, f"{CELL}.spice")
    if run.returncode != 0 or not os.path.isfile(path):
        raise NetlistError(f"xschem failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    with open(path, encoding="ascii") as handle:
        return handle.read()


def main(arguments):
    if len(arguments) != 2:
        print("usage: netlist.py SPICE_FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = arguments
    scratch = tempfile.mkdtemp(prefix="bias_netlist_")
    try:
        with open(SCHEMATIC, encoding="utf-8") as handle:
            wanted = schematic_instances(handle.read())
        # the symbols lie beside the subcircuits, in build/xschem
        symbols = os.path.join(os.path.dirname(os.path.abspath(folder)), "xschem")
        if not os.path.isdir(symbols):
            raise NetlistError(f"no symbol folder {symbols}: run make cells")
        text = assemble(run_xschem(SCHEMATIC, scratch, symbols), wanted, folder)
        # written beside the output and renamed, so that no run leaves half a file
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        partial = f"{output}.partial"
        try:
            with open(partial, "w", encoding="ascii") as handle:
                handle.write(text)
            os.replace(partial, output)
        finally:
            if os.path.exists(partial):
                os.remove(partial)
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
