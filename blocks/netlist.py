import os
import re
import shutil
import subprocess
import sys
import tempfile

# xschem's own port and label symbols, which make no instance
DRAWING_SYMBOLS = {"iopin.sym", "ipin.sym", "opin.sym", "lab_pin.sym", "lab_wire.sym"}
# The kit's devices are placed from its xschem library and its models define
# them, so no subcircuit is appended for them. Each placed device carries its
# own lvs_format, the kit's X line without m=, since the kit's LVS format
# writes M and C lines that ngspice cannot run against the kit's models.
KIT_LIBRARY = "sg13g2_pr"


class NetlistError(RuntimeError):
    pass


def schematic_instances(text):
    """Instance name, cell and kit flag of every symbol placed in the
    schematic that makes an instance."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^C \{([^}]+)\} \S+ \S+ \S+ \S+ \{name=(\S+?)(?:[\s}]|$)", line)
        if match and match.group(1) not in DRAWING_SYMBOLS:
            symbol = match.group(1)
            kit = os.path.dirname(symbol) == KIT_LIBRARY
            found.append((match.group(2), os.path.splitext(os.path.basename(symbol))[0], kit))
    if not found:
        raise NetlistError("the schematic places no cell or device")
    return found


def netlist_instances(netlist, wanted, cell):
    """Checks that xschem wrote the subcircuit of the block and a line for
    every placed cell, and returns the library cells in the order of their
    first use."""
    if re.search(r"IS MISSING", netlist):
        missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", netlist, re.M)
        names = ", ".join(f"{symbol} ({instance})" for instance, symbol in missing) or "a symbol"
        raise NetlistError(f"xschem found no symbol for {names}: run make cells")
    if not re.search(rf"^\.subckt {re.escape(cell)} ", netlist, re.M) \
            or not re.search(r"^\.ends\b", netlist, re.M):
        raise NetlistError(f"xschem wrote no .subckt {cell} ... .ends")
    cells = []
    for instance, used, kit in wanted:
        match = re.search(rf"^{re.escape(instance)} (.*)$", netlist, re.M)
        words = match.group(1).split() if match else []
        nets = [word for word in words if "=" not in word]
        if not nets or nets[-1] != used:
            raise NetlistError(f"xschem wrote no line for {instance} of {used}")
        # a kit symbol that xschem cannot find still takes the instance's
        # lvs_format, and its line then lists no net
        if len(nets) == 1:
            raise NetlistError(f"xschem found no symbol for {used} ({instance}): "
                               f"is the kit's xschem library under PDK_ROOT?")
        if not kit and len(nets) != len(words):
            raise NetlistError(f"xschem wrote parameters on {instance} of {used}, a subcircuit of the project")
        multipliers = [word for word in words if word.startswith("m=") and word != "m=1"]
        if multipliers:
            raise NetlistError(f"xschem wrote {multipliers[0]} on {instance} of {used}: repeat the instance")
        if not kit and used not in cells:
            cells.append(used)
    return cells


def cell_text(folder, cell):
    path = os.path.join(folder, f"{cell}.spice")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}; run make cells") from None
    if not re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M) \
            or not re.search(r"^\.ends\b", text, re.M):
        raise NetlistError(f"{path} holds no whole .subckt {cell}")
    return text


def top_subcircuit(netlist, cell):
    """The netlist up to the .ends of CELL. xschem also expands a placed cell
    of this project whose schematic it finds, and the cell's own netlist is
    appended in its place."""
    start = re.search(rf"^\.subckt {re.escape(cell)} ", netlist, re.M)
    end = re.compile(r"^\.ends\b.*$", re.M).search(netlist, start.end()) if start else None
    if not end:
        raise NetlistError(f"xschem wrote no .subckt {cell} ... .ends")
    return netlist[:end.end()]


def assemble(netlist, wanted, folder, cell):
    cells = netlist_instances(netlist, wanted, cell)
    parts = [top_subcircuit(netlist, cell).rstrip("\n") + "\n"]
    for used in cells:
        parts.append(cell_text(folder, used).rstrip("\n") + "\n")
    return "\n".join(parts)


def run_xschem(schematic, rcfile, scratch, symbols):
    # xschem wants a folder of its own in HOME, so it gets a scratch one
    home = os.path.join(scratch, "home")
    os.makedirs(os.path.join(home, ".xschem"))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
               "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1",
               "-o", scratch, schematic]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=120,
                             env=dict(os.environ, HOME=home, ELAPRIM_SYMBOLS=symbols))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NetlistError(f"xschem did not run: {error}") from None
    cell = os.path.splitext(os.path.basename(schematic))[0]
    path = os.path.join(scratch, f"{cell}.spice")
    if run.returncode != 0 or not os.path.isfile(path):
        raise NetlistError(f"xschem failed on {schematic}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except UnicodeDecodeError as error:
        raise NetlistError(f"xschem wrote a netlist of {schematic} that is not ASCII: {error}") from None


def read_schematic(schematic):
    if not schematic.endswith(".sch"):
        raise NetlistError(f"{schematic} is not an xschem schematic (.sch)")
    try:
        with open(schematic, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {schematic}: {error}") from None
    if not text.startswith("v {xschem version="):
        raise NetlistError(f"{schematic} is not an xschem schematic: no version line")
    return text


def main(arguments):
    if len(arguments) != 4:
        print("usage: netlist.py SCHEMATIC RCFILE SPICE_FOLDER OUTPUT", file=sys.stderr)
        return 2
    schematic, rcfile, folder, output = (os.path.abspath(argument) for argument in arguments)
    scratch = tempfile.mkdtemp(prefix="netlist_")
    try:
        wanted = schematic_instances(read_schematic(schematic))
        if not os.path.isfile(rcfile):
            raise NetlistError(f"no xschem rc file {rcfile}")
        # the symbols lie beside the subcircuits, in build/xschem
        symbols = os.path.join(os.path.dirname(folder), "xschem")
        if not os.path.isdir(symbols):
            raise NetlistError(f"no symbol folder {symbols}: run make cells")
        cell = os.path.splitext(os.path.basename(schematic))[0]
        text = assemble(run_xschem(schematic, rcfile, scratch, symbols), wanted, folder, cell)
        # written beside the output and renamed, so that no run leaves half a file
        os.makedirs(os.path.dirname(output), exist_ok=True)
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
