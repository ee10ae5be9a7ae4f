# sustainbitcells

sustainbitcells is a Python library of SKY130 layout primitives for a memory
that holds and reads its data at 0.6 V, and the blocks built from them. Each
layout is drawn by Python code that writes a Magic Tcl script and runs Magic
on it. Schematics are xschem drawings and benches are ngspice decks. The
first block is sram16x16, a 16 by 16 array of an upsized 6T lvt bitcell.

The bitcell, its two rival variants and their strap cells are built, sized
by a sweep over corners and mismatch, and measured after extraction against
every bitcell row of the specification. The other primitives of the library
are built and signed off too: the dummy edge row, the guard ring and the
matched pair of the sense amplifier, with the project's guard-ring check.
The array, its periphery and the block are not built yet. Every row that is
not met or not built yet stands in `signoff/pending`.

## Setup

On a machine with the tools below, two commands build and check everything:

    make          # netlists, layouts and the sign-off of sram16x16
    make test     # unit tests, the sign-off, and the open items

`make` writes the xschem netlists and the Magic layouts under `build/` and
runs `signoff run signoff/sram16x16.toml`. `make test` runs pytest, then the
same sign-off, and prints `signoff/pending`. `.ci/run` installs the Debian
package `patch` where it is missing and the Python packages, and runs
`make test`.

The project needs these tools on PATH: `signoff` (the sign-off command, which
runs the kit's DRC, LVS, extraction and the benches), Magic, Netgen, KLayout,
xschem and ngspice with its shared library `libngspice`, with the sky130A kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

Two more targets run outside CI. They need matplotlib
(`pip install -e '.[study]'`).

| target | what it runs | time on 8 cores |
|---|---|---|
| `make study` | the device study (`sizing/device_study.py`) and Table I of the three cells (`sizing/table1.py`, bench cell on each extracted cell through `signoff sim`) | 4 and 8 minutes |
| `make sweep` | the sizing sweep (`sizing/sweep.py`), which writes `sizing/sizing.toml` when given `--write-sizing` | about two hours from an empty `build/sweep` |

## Cells

| cell | PD, PG length (um) | PU length (um) | width x height (um) | area (um2) |
|---|---|---|---|---|
| bitcell_minl | 0.15, 0.15 | 0.35 | 1.840 x 2.385 | 4.3884 |
| bitcell | 0.22, 0.22 | 0.42 | 1.980 x 2.395 | 4.7421 |
| bitcell_ratio | 0.15, 0.205 | 0.35 | 1.840 x 2.390 | 4.3976 |
| tapstrap, tapstrap_minl, tapstrap_ratio | | | 1.040 wide, at the height of their bitcell | |

| primitive | content | width x height (um) | area (um2) |
|---|---|---|---|
| tapstrap_cut | tapstrap without the wordline feedthrough | 1.040 x 2.395 | |
| dummy_row | 17 bitcells and 4 strap cells | 37.820 x 2.395 | 117.62 |
| matched_pair | two nfet_01v8_lvt of 2 fingers each, W / L = 1.92 / 0.84 um a finger, in their guard ring | 3.960 x 8.360 | 33.106 |
| guard ring of matched_pair | P+ ring 0.30 um wide, 46 contacts at 0.50 um pitch | 3.710 x 8.110 of tap, 3.960 x 8.360 with its implant | |

Every bitcell width is 0.42 um. bitcell is the uniform upsize dL = 0.07 um and
bitcell_ratio the access upsize dLa = 0.055 um that the sizing sweep chose
(see Sizing below). The areas are the `area_um2` figures of the sign-off run
of 2026-12-25 (`doc/runs/signoff-2026-12-25.md`), and the ring's boxes are
those that `python3 -m sustainbitcells.ringcheck` printed for matched_pair in
the same landing. The bitcell areas equal the
generator's `sustainbitcells.bitcell.footprint`, which `tests/test_area.py`
holds to the drawn LEF and GDS. The area ratio bitcell / bitcell_minl is
1.0806, within the specification's 1.10.

Each bitcell is a row cell with its own site in `build/lef/sites.lef`,
mirrored in both axes in an array, so that neighbours share the bitline
contacts on the bottom edge, the VDD rail on the top edge and the VSS
contacts on the side edges. A strap cell holds a P+ tap to VSS on its bottom
edge and an N+ tap to VDD on its top edge, each shared with the mirrored
row, and two metal 2 straps that join the VSS and VDD rails. tapstrap_cut is
tapstrap without the wordline feedthrough on metal 1, for the strap column
between the replica column and column 0, so that no array wordline reaches
a replica cell. It is not a library cell of its own and is judged inside
dummy_row.

## Primitives

### Dummy edge row

`sustainbitcells.dummyrow.DummyRow` draws a row of bitcells of any variant
with the strap cells at the positions of the array's strap columns
(`sustainbitcells.rowplan`). The variant, the number of columns and the
strap positions are parameters, and a row with a replica column must carry
the cut strap between the replica column and column 0. The cell `dummy_row`
is the block's: the replica column and columns 0 to 15, with straps at both
ends, between the replica column and column 0, and between columns 7 and 8.
Bitcells alternate in X within each run between straps, as they will in the
array.

The bitcells are the library's own drawing placed as subcells. The row adds
metal at its own level only: an mcon that joins Q to the VSS rail at the
pull-down contact, a metal 1 stub that joins the QB bus to the VDD rail,
and a metal 1 bar in each strap that joins the wordline to the VSS rail.
The bitlines run through the row on metal 2 and are never tied to a rail.
The row is drawn with its bitline contacts on the bottom edge, so the array
places it as drawn above its top core row and flipped in Y below row 0, and
each dummy shares the bitline contacts of the core row it abuts.
`xschem/dummy_row.sch` is written by `sustainbitcells/dummyrow.py` from the
bitcell symbol with the same ties, and signoff's LVS matches the extracted
row to it with every bitline on its own port (102 devices, 36 ports).

Each bitline of the block carries 18 cells: the 16 of the core and the two
dummies. A read therefore sees 17 unaccessed cells. The dummies hold Q at
VSS and QB at VDD with their access devices off, so they leak onto BL (and
the replica bitline RBL) only. On BLB their access device joins two nodes
at VDD and carries no current.

### Guard ring

`sustainbitcells.guardring.GuardRing` draws a closed P+ substrate ring tied
to VSS around any box, with an optional N+ ring in n-well tied to VDD
outside it. Its parameters are the enclosed box, the ring width (0.30 um by
default) and the contact pitch (0.50 um by default). It refuses a ring
narrower than a contact with 0.04 um of tap on both sides (0.25 um, the
diffusion's licon.5a kept on taps too, beside the 0.12 um of licon.7 along
the ring) and a pitch below the least contact pitch (0.36 um) before Magic
runs. Contacts stand on every
side and at the corners, no more than one pitch apart. A ring holds no
device, so it is signed off inside the cells it guards, the matched pair now
and the array later. The N+ ring option is not yet drawn in any cell that
signoff judges.

`python3 -m sustainbitcells.ringcheck GDS CELL [--pitch UM]` is the
project's guard-ring check, written with KLayout's Python module. It takes
the P+ tap (tap and psdm, outside n-well) of the flattened cell, and passes
only if one of its polygons is a closed ring whose hole holds every diff and
poly shape and every other P+ tap, and every point of that ring lies within
half a pitch of a contact. It prints "guard ring" and exits 1 when the ring
is missing, broken, leaves content outside or has a stretch of more than one
pitch without contacts, and exits 2 on a file it cannot read. `make test`
runs it on `build/gds/matched_pair.gds`. `tests/test_ringcheck.py` draws its
cases with KLayout: a closed ring, a one-grid-step gap, contacts stopping
for two pitches, a corner of the content outside, gaps just inside and just
past one pitch, two rings, a missing file and a file that is not GDS. The
check reads licon only, so a ring whose contacts carry no metal, or that is
tied to a net other than VSS, still passes it. Those ties are judged by LVS
of the cell the ring guards.

### Matched pair

`sustainbitcells.pair.MatchedPair` draws two devices of one type
(nfet_01v8_lvt or pfet_01v8_lvt) with W, L and fingers per device as
parameters, in a common-centroid order (ABBA for two fingers each, ABBAABBA
for four) with a dummy finger at each end inside its guard ring. A dummy's
gate is tied off (to VSS on the nfet) and both its sides lie on the end
drain, so it carries no current. The width of the column slice is a
parameter and defaults to two bitcell widths (3.96 um), taken from the
bitcell generator so that it follows the sizing. Where the finger sequence
does not fit across the slice, the generator stacks the fingers along the
column with their gates across it, and it refuses a pair that fits neither
way. The xschem schematic and symbol of the cell are written by
`sustainbitcells/pair.py` with one kit device instance per finger,
dummies included.

The cell `matched_pair` is the input pair of the sense amplifier: two
nfet_01v8_lvt, each of 2 fingers of W = 1.92 um and L = 0.84 um, stacked in
the order D A B B A D, with ports DA, DB, GA, GB, S and VSS. The pfet
option has an n-well with its own N+ body tap and a VPB port, and is not a
cell of the sign-off.

The pair is sized by a Pelgrom estimate from the kit. The only mismatch term
of sky130_fd_pr__nfet_01v8_lvt is a threshold shift with a sigma of
A / sqrt(W L) per finger, with A = 5.456 mV um (`sw_mm_vth0` in the kit's
`models_global.spice`), drawn apart for each finger. A device of n fingers
averages its fingers, and the pair is the difference of two devices:

    sigma = sqrt(2) * A / sqrt(W L n) = sqrt(2) * 5.456 / sqrt(1.92 * 0.84 * 2) = 4.296 mV

The sense amplifier's 4 sigma offset is at most 30 mV, and the pair takes at
most 24 mV of it (the rest of the amplifier 18 mV, in quadrature), so the
estimate leaves 6.8 mV for the mean and for the scatter of a 40-sample
sigma (about 11 % a standard deviation).

Bench `pair` (`benches/pair.sp`) holds both drains at VDD/2 and both
sources at VSS, sweeps both gates together, and prints `pair_offset_mv`, the
gate voltage of A less that of B where each carries 460 nA. That is the
nominal current at tt with the gates at 0.45 V, near the input common mode
of a sense amplifier on bitlines precharged to VDD. The same current needs
about 0.53 V of gate at ss and 0.36 V at ff. Results of the sign-off run of
2026-12-25 on the extracted cell, 40 samples at each corner
(`doc/runs/signoff-2026-12-25.md`):

| corner | mean (mV) | sigma (mV) | Pelgrom estimate (mV) | \|mean\| + 4 sigma (mV), at most 24 |
|---|---|---|---|---|
| tt, 27 C | 0.556 | 4.154 | 4.296 | 17.17 |
| ss, -40 C | 0.552 | 4.162 | 4.296 | 17.20 |
| ff, 125 C | 0.548 | 4.161 | 4.296 | 17.19 |

The goal `pair_sigma_over_pelgrom_tt` holds the measured sigma at tt within
0.8 to 1.25 of the estimate (0.967), which catches a factor of 2 or of
sqrt(2). The three corners draw the same 40 samples and the model's only
mismatch is the threshold shift, so ss and ff repeat tt to within 0.2 %. The
mean of 0.55 mV is within one standard error (0.66 mV) of zero. The row
`pair_width` holds the cell's width, ring and implant included, to at most
3.96 um, two bitcell widths, and `tests/test_pair.py` holds that limit to the
bitcell generator's width so that it follows the sizing.

## Sign-off

`signoff run signoff/sram16x16.toml` judges DRC, LVS, extraction and LEF of
all eight cells and runs bench `cell` on the extracted bitcell over 40
mismatch samples (seeds 1 to 40) at each corner: tt (27 C), ss (-40 C) and
ff (125 C) of the specification, and the project's own skewed corners sf and
fs at -40 and 125 C (`signoff/skewed.toml`, written by
`signoff/skewed_rows.py`), all at 0.6 V. Bench `pair` runs on the
extracted matched_pair over 40 samples at tt, ss and ff (rows in
`signoff/pair.toml`). It also plants the fault `access_l_min` (see Planted
faults).

Two checks of signoff can't serve this library, and own checks stand in for
them:

| item | what signoff does | own check that stands in |
|---|---|---|
| DRC of bitcell_minl and bitcell_ratio | one tap cell serves the whole library, so cells of another height are judged without taps | `python3 -m sustainbitcells.tile`: Magic's full rules and the kit's KLayout deck on a tile of 3 rows of 8 alternately mirrored bitcell columns between strap columns, for every variant |
| LVS of the strap cells | refuses a schematic that holds no device | `python3 -m sustainbitcells.strapcheck`: Magic's extraction of each strap holds no device and keeps VDD, VSS and WL apart |

Both stand-ins run in `make test` through pytest, and their rows stand in
`signoff/pending` with the reason.

## Bench cell

Bench `cell` (`benches/cell.py`) measures one mismatch sample in one ngspice
instance, which it drives command by command through the shared library
(`sustainbitcells/ngspice.py`), so that every analysis sees the same draw.
It first writes a copy of the cell's netlist in which the gates of each
inverter are split from the storage node that drives them (GQ and GQB,
`sustainbitcells/splitcell.py`). The device lines keep their order, so the
copy draws the same mismatch as the cell. Series noise sources sit between
each storage node and the gates it drives, and a forcing path (10 ohm when
closed, 1e20 ohm when open) on each storage node sets the sweeps. Every
analysis runs with gmin at 1e-18 S.

| figure | how it is found |
|---|---|
| `hold_snm_mv`, `read_snm_mv` | butterfly curves of Q forced and QB forced, hold with WL and BL at VSS and BLB at VDD, read with WL, BL and BLB at VDD; the side of the largest square in the smaller lobe, negative where a lobe is missing |
| `snm_gap_mv` | each lobe found again as the largest series noise at which the N-curve keeps three zeros, by bisection to 0.5 mV; the largest distance between a butterfly lobe and its N-curve lobe, over both lobes of hold and read |
| `write_boost_mv` | least rise of WL above VDD, on a 1 mV grid from -200 to +300 mV, at which a 100 ns pulse writes the cell and the cell keeps the data 200 ns after WL falls (storage nodes at least VDD/2 apart the right way); each side in turn, the worse kept; a cell not written at +300 mV voids the run |
| `write_boost_dc_mv` | the same search with the DC criterion (the write N-curve has its one zero on the written side); a sample whose DC need exceeds its transient need voids the run |
| `iread_log` | log10 of the current from a precharged bitline into the side that holds 0, WL at VDD, taken at the cell's own stable point (the low zero of the N-curve, read bump included); the weaker side |
| `ileak_log` | log10 of the bitline current with WL at VSS and both bitlines at VDD into the side that holds 0; the leakier side |
| `read_to_leak` | read current over 15 times the leakage, of the same sample |
| `pstat_pw` | VDD times the currents of the supply and both bitline sources with WL at VSS and both bitlines at VDD, mean of the two data states |
| `svnm_mv`, `sinm_ua`, `wtv_mv`, `wti_ua` | margins of the read N-curve of each storage node, the worse node, for the datasheet |

Results of the sign-off run of 2026-12-25 on the extracted bitcell, 40
samples at each corner (`doc/runs/signoff-2026-12-25.md`):

| corner | read SNM mean, sigma, 4 sigma (mV) | hold SNM mean, sigma, 4 sigma (mV) | write boost mean, sigma, 4 sigma (mV) | read to leak, 4 sigma |
|---|---|---|---|---|
| tt, 27 C | 154.1, 9.3, 117.0 | 169.7, 12.2, 120.9 | -21.1, 17.1, 47.3 | 6380 |
| ss, -40 C | 156.4, 12.1, 108.0 | 219.4, 11.8, 172.4 | -7.6, 17.6, 62.7 | 394000 |
| ff, 125 C | 115.5, 10.2, 74.8 | 125.6, 12.0, 77.7 | -68.5, 16.4, -2.7 | 168 |

Every bitcell row and goal of the specification is met at tt, ss and ff: the
SNM goals (at least 0 and 50 mV), the write boost (at most 100 mV), the read
to leak ratio (at least 10, every sample at least 473) and the SNM check (at
most 3 mV, worst 0.76 mV). The static power per cell is 125 pW at tt,
0.0053 pW at ss and 70 nW at ff. At sf both skewed corners meet every row. At
fs the hold and write rows fail, and they stand in `signoff/pending` with
their figures, because the area row forbids the length they need.

## Second calculations

Each kind of figure that the bench computes is compared once with a plain
ngspice deck or a hand calculation in `tests/test_bench_cell.py`, on the
schematic netlist of bitcell. The figures below are from its run of
2026-12-25.

| figure | compared with | bench | second calculation |
|---|---|---|---|
| read SNM (tt, nominal) | butterfly of two instances and a brute-force square search | 165.01 mV (extracted) | 164.97 mV |
| read current (tt) | access and pull-down devices alone in series, QB at VDD | 3.9562e-7 A | 3.9573e-7 A |
| 15 times the leakage (ss, -40 C) | 16-cell column, one cell read and 15 holding the opposite data | 9.2043e-16 A | 9.2244e-16 A |
| read to leak (ss, -40 C) | the same column's BL current over its BLB current | 3.802e7 | 3.794e7 |
| static power (tt) | sum of VDD times each source's current by hand | 115.8920 pW | 115.8921 pW |
| least write boost (tt sample 3, ss sample 5) | plain transients with `.ic` at the need and 5 mV below | -33 and -28 mV | written at the need, not written 5 mV below, both samples |
| read N-curve margins (tt) | N-curve from a source straight on Q | 366.56 mV, 0.7917 uA, 196.32 mV, 0.4292 uA | the same to the digits shown |
| SNM check | a copy of the analysis with a planted error (`tests/faults/snm_*.patch`) | clean: 0.09 mV | lost 1/sqrt(2): 86.3 mV, swapped lobes: 26.7 mV, both caught |

The bitline leakage of one unaccessed cell at ss and -40 C was 6.61e-16 A at
gmin 1e-15 S, 6.14e-17 A at 1e-18 S and 6.09e-17 A at 1e-21 S. The step from
1e-15 to 1e-18 S is far beyond 5 %, so 1e-15 S is not low enough for this
cell, and the bench uses 1e-18 S. The test at 1e-15 S stays in as an expected
failure, and the test at 1e-18 S against 1e-21 S passes (0.7 %).

## Sizing

`sizing/sweep.py` ran bench `cell` (without the N-curve SNM) on the
schematic of 32 points of both schemes at all seven corners, 40 samples each,
with four more seed sets at each candidate, and confirmed the uniform pick on
its extracted layout. Its table is `sizing/sweep.csv`, its plot
`doc/study/sizing_sweep.png`, and its picks with their margins
`sizing/sweep_picks.json`. On the schematic, dL = 0.045 um met every goal
with its margin, but the extracted layout needed 25 to 33 mV more write boost
at ss on the same seeds, so the pick moved to dL = 0.07 um, the least upsize
whose extracted layout keeps the 4 sigma write need under the 74.8 mV that a
MIM kick capacitor holds over the capacitance corners. The cell-ratio scheme
meets no hold row at ff at any access length, and its rival keeps
dLa = 0.055 um. `doc/study.rst` gives the sweep in full.

## Table I

The study's Table I at tt, 27 C, 0.6 V, from `python3 sizing/table1.py` of
2026-12-25 (bench `cell` through `signoff sim` on each extracted cell, 40
samples). All three corners are in `doc/study/table1.rst`, and
`doc/study.rst` discusses them.

| cell | scheme | area overhead | least WL boost, 4 sigma | read current, 4 sigma | static power, mean | cells per bitline |
|---|---|---|---|---|---|---|
| bitcell_minl | none | 0 | 98 mV | 42 nA | 944 pW | 1729 |
| bitcell | uniform, dL = 0.07 um | 8.1 % | 47 mV | 122 nA | 125 pW | 9566 |
| bitcell_ratio | cell-ratio, dLa = 0.055 um | 0.2 % | 59 mV | 48 nA | 1012 pW | 4698 |

## Planted faults

| fault | patch | aimed at | result |
|---|---|---|---|
| `access_l_min` | `tests/faults/access_l_min.patch` sets the access length of bitcell back to 0.15 um in `sizing/sizing.toml`, and the build redraws and renetlists bitcell and tapstrap | `spec:read_snm_mean_ff` | missed, as the specification expects: the read SNM mean at ff rose from 115.5 to 118.6 mV, far above its limit of 0 mV, and it stands in `signoff/pending` with the analysis |

The shorter access device of nfet_01v8_lvt is the weaker one (reverse
short-channel effect, see the device study), so it raises the read SNM. On
the schematic the faulted cell kept every other row within its limit and
moved only the goal `write_boost_4sigma_ss` (to 99.4 mV), which a fault
cannot be aimed at. The faults of the replica column and the guard ring come
with the array.

## CI wall times

Measured on a clean clone of commit 0cd2b76 with an empty HOME, on this
machine with `.ci/run` held to two cores by `taskset -c 0,1`:

| step | wall time |
|---|---|
| install Debian and Python packages, check tools | 7 s |
| `make netlists layouts` | under 10 s |
| pytest, with the tile and strap checks and the bench comparisons | 102 s |
| guard-ring check of matched_pair | under 1 s |
| `signoff run`: DRC, LVS, extraction and LEF of eight cells | 17 s |
| `signoff run`: bench cell, 280 runs at seven corners, and bench pair, 120 runs at three | 863 s |
| `signoff run`: the fault access_l_min, 40 runs at ff | 150 s |
| whole `.ci/run` | 1129 s (18.8 minutes) |

Bench pair takes about a minute of that. On the same two cores, 40 of its
samples at ss took 28 s through `signoff sim`, extraction included. Bench
cell costs about 8 s of one core a sample, most of it in the twenty N-curves
of each noise-lobe bisection.

## Not built yet

The array with its replica column, dummy rows and guard ring, its
periphery, and the block with its pattern bench are not built yet. Their
rows and the two faults that come with the array stand in `signoff/pending`,
and `doc/sram16x16.rst` describes the block as it will be built. The
primitives are the parts the array is assembled from.
