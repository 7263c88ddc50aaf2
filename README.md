# ilex-matchcells

A library of matched-layout primitives in Magic Tcl, proved on a MOSFET-C AC coupler with its own
time-constant tuning loop (tau = C1/gm = N/f_clock = 32 ns) on SKY130 1.8 V devices.

## Commands

On a fresh machine with the tools below, from the repository root:

| command | what it does |
|---|---|
| `make` | checks the tools, runs hand sizing at every corner of the configuration and checks `sizing/sizes.tcl` against it, writes every cell's netlist (from xschem for drawn schematics), the bench netlists, an SVG of each drawn schematic and the layouts under `build/`, and measures the extracted capacitor array |
| `make test` | builds what the tests read (the sizing runs, the extracted capacitor array and the xschem netlists), runs the project's own Tcl tests and ends on a line of counts |

`make sizes` takes a new `sizing/sizes.tcl` from hand sizing after a change of the plan or the models.
`make schematics` draws the schematics and benches as SVG under `build/schematic`, which the notes
show. `make structure` checks the centroids, row-end dummies, unit sizes and guard rings of every matched
cell on its built layout.
`make signoff` runs the project's sign-off on what `make` built. `.ci/run` installs what Debian serves,
runs `make test`, `make`, `make structure` and the whole sign-off, and prints the pending list.

## Tools

- `signoff`, the sign-off command of this machine. The project needs it. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that `signoff/pending` still holds rows. `make`
  also takes the extracted netlist of the capacitor array from `signoff extract`.
- Magic with the sky130A kit under `$PDK_ROOT`, netgen and ngspice, which sign-off drives.
- xschem 3.4 with the kit's xschem set-up, which netlists the drawn schematics under `xschem/`.
- tclsh 8.6 with tcltest, GNU make, and GNU patch, with which the tests plant a fault in a copy of the
  layout Tcl.

## Folders

| folder | contents |
|---|---|
| `sizing/` | the hand-sizing plan and programs, and `sizes.tcl`, the one sizes source that layouts and netlists read |
| `layout/lib/` | the primitives: common-centroid and mirrored placement, guard ring, transistor and MiM array drawing, the cascoded mirror, the OTA's averager, the assembly of blocks joined by buses, netlist writers, and the structure check |
| `layout/cells/` | one description for each cell, built from the sizes |
| `xschem/` | drawn schematics and their symbols, benches drawn in xschem, and the project's xschemrc |
| `characterise/` | measurements of built cells, such as the capacitance between the ports of an extracted cell, and the runners of command benches |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest files, with written inputs in `cases/`, taken files in `fixtures/` and the patches of planted faults in `faults/` |
| `doc/` | engineering notes in reStructuredText |
