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

## Cells

| cell | PD, PG length (um) | PU length (um) | width x height (um) | area (um2) |
|---|---|---|---|---|
| bitcell_minl | 0.15, 0.15 | 0.35 | 1.840 x 2.385 | 4.3884 |
| bitcell | 0.25, 0.25 | 0.45 | 2.040 x 2.410 | 4.9164 |
| bitcell_ratio | 0.15, 0.35 | 0.35 | 1.840 x 2.500 | 4.6000 |
| tapstrap, tapstrap_minl, tapstrap_ratio | | | 1.040 wide, at the height of their bitcell | |

Every width is 0.42 um. The lengths of bitcell (uniform upsize dL = 0.10 um)
and bitcell_ratio (access upsize dLa = 0.20 um) are starting values until the
sizing sweep chooses them. The areas are the `area_um2` figures of the
sign-off run of 2026-12-24 (`doc/runs/signoff-2026-12-24.md`), and they equal the generator's
`sustainbitcells.bitcell.footprint`, which `tests/test_area.py` holds to the
drawn LEF and GDS.

The area ratio bitcell / bitcell_minl is 1.1203, over the specification's
1.10. The largest uniform upsize that keeps the ratio at or under 1.10 is
0.080 um (ratio 1.0938), from `largest_uniform_upsize` of the generator;
0.085 um gives 1.1016.

Each bitcell is a row cell with its own site in `build/lef/sites.lef`,
mirrored in both axes in an array, so that neighbours share the bitline
contacts on the bottom edge, the VDD rail on the top edge and the VSS
contacts on the side edges. A strap cell holds a P+ tap to VSS on its bottom
edge and an N+ tap to VDD on its top edge, each shared with the mirrored
row, and two metal 2 straps that join the VSS and VDD rails.

## Sign-off

`signoff run signoff/sram16x16.toml` judges DRC, LVS, extraction and LEF of
all six cells and runs bench `cell` on the extracted bitcell at tt (27 C),
ss (-40 C) and ff (125 C), 0.6 V, over 40 mismatch samples each. Two checks
of signoff can't serve this library, and own checks stand in for them:

| item | what signoff does | own check that stands in |
|---|---|---|
| DRC of bitcell_minl and bitcell_ratio | one tap cell serves the whole library, so cells of another height are judged without taps | `python3 -m sustainbitcells.tile`: Magic's full rules and the kit's KLayout deck on a tile of 3 rows of 8 alternately mirrored bitcell columns between strap columns, for every variant |
| LVS of the strap cells | refuses a schematic that holds no device | `python3 -m sustainbitcells.strapcheck`: Magic's extraction of each strap holds no device and keeps VDD, VSS and WL apart |

Both stand-ins run in `make test` through pytest, and their rows stand in
`signoff/pending` with the reason.

## Bench cell

Bench `cell` (`benches/cell.py`) runs four DC sweeps of one cell instance in
one ngspice process for each sample: hold (WL and BL at VSS, BLB at VDD) and
read (WL, BL and BLB at VDD), each with Q forced and QB read, then QB forced
and Q read. The static noise margin is the side of the largest square in the
smaller lobe of the butterfly, and it is signed, so a cell with a missing
lobe reads negative. Every analysis runs with gmin at 1e-18 S.

Results of the sign-off run of 2026-12-24 (`signoff run
signoff/sram16x16.toml`, kept in `doc/runs/signoff-2026-12-24.md`) on the
extracted bitcell (dL = 0.10 um), 40 samples at each corner, seeds 1 to 40:

| corner | read SNM mean, sigma, mean - 4 sigma (mV) | hold SNM mean, sigma, mean - 4 sigma (mV) |
|---|---|---|
| tt, 27 C | 158.4, 8.2, 125.6 | 188.4, 11.9, 140.7 |
| ss, -40 C | 148.2, 9.1, 111.9 | 236.8, 10.9, 193.3 |
| ff, 125 C | 125.0, 9.1, 88.5 | 140.7, 11.3, 95.7 |

Every SNM row is met: read SNM mean minus 4 sigma at least 0 mV and hold SNM
mean minus 4 sigma at least 50 mV.

Two tests compare the bench with other simulations, and the figures below
are from their runs of 2026-12-24. The nominal read SNM at tt of the
schematic netlist, found by a plain deck with ideal sources and a
brute-force square search, was 168.96 mV against 169.00 mV from the bench on
the extracted netlist (`tests/test_bench_cell.py`, which fails beyond 3 mV).
The bitline leakage of one unaccessed cell at ss and -40 C was
6.85e-16 A at gmin 1e-15 S, 8.50e-17 A at 1e-18 S and 8.44e-17 A at
1e-21 S. The step from 1e-15 to 1e-18 S is far beyond 5 %, so 1e-15 S is not
low enough for the leakage figures of this cell, and the benches use
1e-18 S. The test at 1e-15 S stays in as an expected failure, and the test
at 1e-18 S against 1e-21 S passes.

## CI wall times

Measured on a clean clone with an empty HOME, on this machine with `.ci/run`
held to two cores by `taskset -c 0,1` (the steps of `make test` were timed
one by one in the same way):

| step | wall time |
|---|---|
| check tools and install the Python packages | 5 s |
| `make netlists` | 0.4 s |
| `make layouts` | 2.0 s |
| pytest, with the tile and strap checks and the bench comparisons | 58 s |
| `signoff run signoff/sram16x16.toml` (bench cell, 120 runs: 42 s) | 42 s |
| whole `.ci/run` | 108 s |

With all eight cores and HOME set to an empty string, the whole `.ci/run` took 74 s.

## Not built yet

The full bench cell (write boost, read current, leakage, static power and the
N-curve SNM), the sizing sweep, the planted faults, the array and its
periphery, and the block with its pattern bench are not built yet. Their rows
stand in `signoff/pending`, and `doc/sram16x16.rst` describes the block as it
will be built. The planted faults of the plan (access length back to the
least, a replica column drawn with another length, the guard ring removed)
are not written yet either. signoff accepts no pending row for a fault that
has no `[[fault]]` entry, so they are listed here until each comes with the
part it tests.
