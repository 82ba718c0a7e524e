# elaprim

elaprim is a Tcl library of Magic layout generators for the matched primitives of analog blocks on the IHP SG13G2 kit: resistor arrays of `rppd` and `rsil` units, common-centroid `cap_cmim` arrays, current mirrors, cross-coupled differential pairs and guard rings. Each generator takes one parameter dict and writes the layout, a SPICE subcircuit and an xschem symbol of the cell. The library is proven on a 6 MHz Wien-bridge RC clock reference and its bias block, built only from library cells and kit devices.

## Set-up on a fresh machine

Two commands build and check everything from source:

```
make          # every layout, netlist and view, into build/
make check    # unit tests, the layout check, signoff run on every configuration
              # and the hand checks of the mismatch rows, the start-up gain,
              # the regulator loop and the phase noise
make sizing   # the oscillator's hand-sizing table, into build/sizing/
make study    # the oscillator's tempco over the rsil share of its arms, into build/study/
make mc       # the frequency over 500 mismatch samples, report into doc/mc/
```

`.ci/run` installs what the checks use, runs `make check` and prints `signoff/pending`.

## Tools

The project needs Magic, Netgen, KLayout with its Python module, ngspice, xschem, tclsh with tcltest and tcllib, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). It also needs `signoff`, the sign-off command of this machine, which runs the kit's DRC, LVS with device sizes, extraction and the benches on the extracted netlists at the corners of the locked limits files. The last line of `signoff run` is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lib/elaprim/` | the Tcl package `elaprim`: dict checking, drawing helpers, view writers, one file per generator, the layout check |
| `cells/` | parameter sets, one file per generator |
| `blocks/` | the blocks' schematics and symbols, their placement and sizing scripts, and the netlister of every block |
| `bench/` | ngspice decks of the project's benches |
| `spec/` | Python post scripts that compute the figures from the benches' data |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `tests/` | tcltest and pytest files, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | reference manual in reStructuredText |

In Magic, the package is loaded with `lappend auto_path lib; package require elaprim` from the repository root.

## Use from a product team's project

A product team uses the library unchanged from its own folder, and its copy of the library may be read-only. The team's Magic script adds the library's `lib` folder to `auto_path`, loads the package, defines its parameter sets and builds them. Magic does not set its exit status from a failed script, so the script catches every error and ends with `exit 1`.

```tcl
if {[catch {
    lappend auto_path /path/to/elaprim/lib
    package require elaprim
    elaprim::configure -build views
    elaprim::define mirror load {type pmos w 2.0 l 1.0 fingers 4 ratio {1} ring ntap}
    elaprim::build mirror_load
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
```

The script is run from the team's folder with the kit's start-up file.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout.tcl
```

The views of `mirror_load` then land in `views/mag`, `views/gds`, `views/spice` and `views/xschem` of the team's folder, and the kit device cells of the layout lie beside it in `views/mag`. Without the `elaprim::configure` line they land in `build/` of the folder that Magic was started in. The package runs `$PYTHON_EXE`, or `python3` when `PYTHON_EXE` is not set or has no KLayout module, and `elaprim::configure -python` names another Python. Nothing else is written into the team's folder or into the library. The settings are described in `doc/library.rst`.
