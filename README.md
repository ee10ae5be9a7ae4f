# sustainbitcells

sustainbitcells is a Python library of SKY130 layout primitives for a memory
that holds and reads its data at 0.6 V, and the blocks built from them. Each
layout is drawn by Python code that writes a Magic Tcl script and runs Magic
on it. Schematics are xschem drawings and benches are ngspice decks. The
first block is sram16x16, a 16 by 16 array of an upsized 6T lvt bitcell.

Only the bitcell variants and their well-tap and strap cells are built so
far. Every row of the specification that is not met or not built yet stands
in `signoff/pending`.

## Setup

On a machine with the tools below, two commands build and check everything:

    make          # netlists, layouts and the sign-off of sram16x16
    make test     # unit tests, the sign-off, and the open items

`make` writes the xschem netlists and the Magic layouts under `build/` and
runs `signoff run signoff/sram16x16.toml`. `make test` runs pytest, then the
same sign-off, and prints `signoff/pending`. `.ci/run` installs the Python
packages and runs `make test`.

The project needs these tools on PATH: `signoff` (the sign-off command, which
runs the kit's DRC, LVS, extraction and the benches), Magic, Netgen, KLayout,
xschem and ngspice, with the sky130A kit under `$PDK_ROOT`. Only a last line
of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.
