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
The core of the block, `array16x16`, is drawn by the library's array
generator with its replica and load columns, strap columns, dummy rows and
guard ring, and signed off with a one-column array for the column bench.
The column periphery is built: the slice `column_io` under two columns
(precharge, keepers, write driver, StrongARM sense amplifier and output
latch), a strap slice, and `column_pair`, columns 6 to 9 of the block with
their slices, on which a read and write bench runs after extraction. The
row periphery, the control and the block are not built yet. Every row that
is not met or not built yet stands in `signoff/pending`.

## Setup

On a machine with the tools below, two commands build and check everything:

    make          # netlists, layouts and the sign-off of sram16x16
    make test     # unit tests, the sign-off, and the open items

`make` writes the xschem netlists and the Magic layouts under `build/` and
runs `signoff run signoff/sram16x16.toml`. `make test` writes the flat
extractions that the bench tests simulate (`signoff extract` of bitcell,
array_column, array16x16, matched_pair, column_io and column_pair), runs
pytest and the guard-ring check of matched_pair, array_column and
array16x16, then
the same sign-off, and prints `signoff/pending`. `.ci/run` installs the Debian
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
| dummy_row | one row of the block's columns: 20 bitcells and 5 strap cells, with the load columns' join above | 44.800 x 3.195 | 157.92 |
| matched_pair | two nfet_01v8_lvt of 2 fingers each, W / L = 1.92 / 0.84 um a finger, in two diffusion islands parted by a rung of their guard ring | 3.960 x 11.690 | 46.292 |
| guard ring of matched_pair | P+ ring 0.30 um wide with one rung across, 67 contacts at 0.50 um pitch | 3.710 x 11.440 of tap, 3.960 x 11.690 with its implant | |

| periphery | content | width x height (um) | area (um2) |
|---|---|---|---|
| column_io | the slice under two columns: per column precharge, equaliser, keepers, data inverter, write driver of six stacks a bitline, StrongARM sense amplifier on a matched_pair, output latch (140 devices) | 3.960 x 132.710 | 525.53 |
| column_strap | the strap slice under a strap column: the slice's rails and both supplies, no device; not a cell of its own, judged inside column_pair | 1.040 x 132.710 | |
| column_pair | columns 6 to 9 of the block (the generator's window with the middle strap, dummy rows and ring) over two column_io and three column_strap (712 devices) | 13.490 x 178.270 | 2404.9 |

| array | content | width x height (um) | area (um2) |
|---|---|---|---|
| array16x16 | 16 by 16 bitcells, the replica column, 3 load columns, 5 strap columns, a dummy row below and above, P+ guard ring | 47.250 x 45.560 | 2152.7 |
| array_column | 16 by 1 bitcells, 2 strap columns, a dummy row below and above, P+ guard ring | 6.510 x 45.560 | 296.6 |
| tile_minl | 3 by 8 bitcell_minl between two tapstrap_minl columns | 16.800 x 7.155 | 132.22 |
| tile_ratio | 3 by 8 bitcell_ratio between two tapstrap_ratio columns | 16.800 x 7.170 | 132.47 |
| guard ring of array16x16 | P+ ring 0.30 um wide, 370 contacts at 0.50 um pitch, 0.80 um from the array | 47.000 x 45.310 of tap, 47.250 x 45.560 with its implant | |

Every bitcell width is 0.42 um. bitcell is the uniform upsize dL = 0.07 um and
bitcell_ratio the access upsize dLa = 0.055 um that the sizing sweep chose
(see Sizing below). The areas of the bitcells, straps and matched_pair are
the `area_um2` figures of the sign-off run of 2026-12-25
(`doc/runs/signoff-2026-12-25.md`). The areas of matched_pair and the
periphery are those of the sign-off run of the column periphery's landing
(`doc/runs/signoff-2026-12-25-column.md`), and the ring's boxes are those
that `python3 -m sustainbitcells.ringcheck` printed for matched_pair in that
landing. The areas of dummy_row and the arrays are those of the sign-off
run of the array's landing (`doc/runs/signoff-2026-12-25-array.md`), with
the ring of array16x16 as the ring check printed it in `make test`. The bitcell areas equal the
generator's `sustainbitcells.bitcell.footprint`, which `tests/test_area.py`
holds to the drawn LEF and GDS. The area ratio bitcell / bitcell_minl is
1.0806, within the specification's 1.10.

Each bitcell is a row cell with its own site in `build/lef/sites.lef`,
mirrored in both axes in an array, so that neighbours share the bitline
contacts on the bottom edge, the VDD rail on the top edge and the VSS
contacts on the side edges. A strap cell holds a P+ tap to VSS on its bottom
edge and an N+ tap to VDD on its top edge, each shared with the mirrored
row, and two metal 2 straps that join the VSS and VDD rails. tapstrap_cut is
tapstrap without the wordline feedthrough on metal 1, for the strap columns
on both sides of the replica column, so that no array wordline reaches a
replica cell and the replica wordline reaches no load cell. It is not a
library cell of its own and is judged inside dummy_row and array16x16.

## Primitives

### Dummy edge row

The dummy edge row is a row of the array generator (see Array below): the
cell `dummy_row` is one row of the block's columns, drawn as the array
draws the row above its top core row. Its bitcells are the library's own
drawing placed as subcells. The row adds metal at its own level only: an
mcon that joins Q to the VSS rail at the pull-down contact, a metal 1 stub
that joins the QB bus to the VDD rail, a metal 1 bar in each strap that
joins the wordline to the VSS rail, and one inside the replica cell, which
stands between two cut straps. The bitlines run through the row on metal 2
and are never tied to a rail; those of the three load columns join the
replica bitline above the row, as in the array. The array places the row as
drawn above its top core row and flipped in Y below row 0, so that each
dummy shares the bitline contacts of the core row it abuts.
`xschem/dummy_row.sch` is written by `sustainbitcells/array.py` from the
bitcell symbol with the same ties, and signoff's LVS matches the extracted
row to it with every bitline on its own port.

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
half a pitch of a contact. It prints "guard ring" (words that a pass never
prints) and exits 1 when the ring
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
parameters, in diffusion islands inside its guard ring. Each island holds
one finger of A and one of B between two dummy fingers, and the islands
alternate D A B D and D B A D, so that the pair is common-centroid and each
drain lies once on an outer end strip and once on an inner one. On the
nfet a rung of the P+ ring parts the islands, so that the inner drains face
VSS as the outer ones do and both drains carry the same junction and
wiring. A dummy's gate is tied off (to VSS on the nfet) and both its sides
lie on the end strips of its island, so it carries no current. The width of the column slice is a
parameter and defaults to two bitcell widths (3.96 um), taken from the
bitcell generator so that it follows the sizing. Where the finger sequence
does not fit across the slice, the generator stacks the fingers along the
column with their gates across it, and it refuses a pair that fits neither
way. The xschem schematic and symbol of the cell are written by
`sustainbitcells/pair.py` with one kit device instance per finger,
dummies included.

The cell `matched_pair` is the input pair of the sense amplifier: two
nfet_01v8_lvt, each of 2 fingers of W = 1.92 um and L = 0.84 um, stacked
along the column in the islands D A B D and D B A D, with ports DA, DB, GA,
GB, S and VSS. The pfet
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
the column periphery's landing on the extracted cell, 40 samples at each
corner (`doc/runs/signoff-2026-12-25-column.md`):

| corner | mean (mV) | sigma (mV) | Pelgrom estimate (mV) | \|mean\| + 4 sigma (mV), at most 24 |
|---|---|---|---|---|
| tt, 27 C | 0.580 | 3.735 | 4.296 | 15.52 |
| ss, -40 C | 0.581 | 3.739 | 4.296 | 15.54 |
| ff, 125 C | 0.582 | 3.743 | 4.296 | 15.56 |

The goal `pair_sigma_over_pelgrom_tt` holds the measured sigma at tt within
0.8 to 1.25 of the estimate (0.869), which catches a factor of 2 or of
sqrt(2). The three corners draw the same 40 samples and the model's only
mismatch is the threshold shift, so ss and ff repeat tt to within 0.3 %.
ngspice draws a seed's threshold shifts device by device in the order of
the netlist, so a drawing whose device list differs draws other shifts for
the same seed, and the islands changed the list: the drawing in one island (D A B B A D)
gave a sigma of 4.154 mV (0.967 of the estimate) on the same seeds in the
run of 2026-12-25 (`doc/runs/signoff-2026-12-25.md`). Both lie within about
1.3 standard errors of a 40-sample sigma (11 %) of the estimate. The mean
of 0.58 mV is within one standard error (0.59 mV) of zero. The row
`pair_width` holds the cell's width, ring and implant included, to at most
3.96 um, two bitcell widths, and `tests/test_pair.py` holds that limit to the
bitcell generator's width so that it follows the sizing.

## Array

### The generator

`sustainbitcells.array.Array` draws R rows by C columns of a bitcell
variant between strap columns, mirrored in both axes, with a dummy row
below and above the core where asked, a replica column with its load
columns beside column 0 where asked, and a P+ guard ring around everything
where asked. The strap columns stand at both sides and every 8 columns
(`sustainbitcells.rowplan`). Bitcells alternate in X within each run
between straps, and rows alternate in Y from core row 0, which is drawn as
the bitcell is, so that every pair of rows shares either its bitline
contacts or its VDD rail. The bitcells and straps are the library's own
drawings placed as subcells; the generator adds only ties and routing at
its own level. It writes the layout and an xschem schematic with one bitcell
symbol a cell (`xschem/array16x16.sch`, `array_column.sch`,
`tile_minl.sch`, `tile_ratio.sch` and `dummy_row.sch`, each written by
`sustainbitcells/array.py` and marked so). A strap's wordline feedthrough
joins the wordlines of the cells on both sides of it, so the generator
follows each row's wordline through abutting cells and ordinary straps and
refuses a drawing whose wordline would join two nets.

### array16x16

Each of its 18 rows holds, from left to right:

    strap  L0 L1 L2  cut  R  cut  columns 0 to 7  strap  columns 8 to 15  strap

- The replica column R is the bitcell drawing on its own bitlines RBL and
  RBLB. In every core row a metal 1 stub ties QB to VDD, so Q is held at 0 by
  the cell's own pull-down, which stays in the read path as in an array
  cell. In rows 0 to 3 (k = 4) the wordline goes up through a via in the
  middle of the cell to a metal 2 line, RWL, that runs down between RBL and
  RBLB. In rows 4 to 15 and in both dummy rows a metal 1 bar in the cell ties
  R's wordline to VSS. The cut straps on both sides of R keep the array's
  wordlines and the load columns' wordlines off it.
- The load columns L0 to L2 carry the replica bitline's load. Their cells
  are tied as dummy cells (Q to VSS, QB to VDD, and WL to VSS through a bar
  in the left strap), and both bitlines of each join RBL on metal 1 above
  the top dummy row. See "Replica bitline" below for the count.
- WL0 to WL15 run on metal 1 from the cut strap right of R through columns
  0 to 15 and leave the right strap through a via to metal 2, across the
  right arm of the ring, where they are labelled. The row periphery will
  stand on the right.
- BL0 to BL15, BLB0 to BLB15, RBL, RBLB, RWL and the VDD and VSS straps of
  every strap column leave through the bottom arm of the ring on metal 2,
  where they are labelled. The column periphery will stand below.
- The guard ring is a P+ tap 0.30 um wide with metal 1 over it and contacts
  at 0.50 um pitch, 0.80 um from the array on every side. Each row's VSS
  rail runs on into its right arm.

signoff's LVS matches the extracted array to its schematic, in which RWL
and WL0 to WL15 are separate nets, every bitline has its 18 cells and the
dummies' bitlines are the columns' own. That LVS is the test of the
wordline cut.

### Replica bitline

The sense amplifier reads BL - BLB while BLB floats, so a read's signal
sees the pair's differential capacitance: the bitline's own capacitance to
ground and twice the coupling between BL and BLB (2.97 fF of wiring). For
the replica bitline to fall at the speed of a median cell's pair, k cells
must discharge k times that. Joining BL and BLB of a load column drops
their mutual coupling, so three joined load columns (six bitlines) and the
replica column's own BL bring RBL to about 1.05 times 4 differential
bitlines. The drawing with two load columns, before the design review of the
array (`doc/design_review.rst`), measured 50.06 fF of RBL at tt on the same
bench, 0.80 of 4 differential bitlines.

Bench `array_caps` (`benches/array_caps.py`) reads the wiring capacitors of
the extracted array16x16 (`sustainbitcells.netcap`) and measures each
net's whole capacitance with its devices by an AC analysis at 10 MHz at the
precharged standby point, every other port held: BL7 alone, BL7 against
BLB7 in antiphase (the differential figure), and RBL. Its row
`replica_load` holds RBL over 4 differential bitlines within 0.9 to 1.2. In
the sign-off run of the array's landing (`doc/runs/signoff-2026-12-25-array.md`):

| corner | BL7 wiring (fF) | BL7 with devices (fF) | BL7 against BLB7 (fF) | RBL with devices (fF) | `replica_load`, 0.9 to 1.2 |
|---|---|---|---|---|---|
| tt, 27 C | 9.148 | 12.753 | 15.724 | 66.22 | 1.053 |
| ss, -40 C | 9.148 | 12.944 | 15.915 | 67.54 | 1.061 |
| ff, 125 C | 9.148 | 12.528 | 15.499 | 64.94 | 1.048 |

The wiring does not move with the corner because signoff changes only the
kit's capacitor models with `cap`, not the extracted capacitors. RBL's
wiring (40.97 fF) set beside 4 times BL7's (36.59 fF) is 1.12; with the
devices, 66.22 fF at tt beside 4 times 12.75 fF (51.0 fF) of single
bitlines and 4 times 15.72 fF (62.9 fF) of differential ones. The inner bitline
BL7 of array16x16 carries 9.148 fF of wiring and the bitline BL0 of
array_column 9.157 fF (bench `column`'s `bl_wiring_ff`), the figure
the column periphery of the next issue will take. `tests/test_array_caps.py`
repeats the wiring figure by an AC run of the capacitors alone, within 2 %,
and holds the whole figure to a hand sum of the drain junctions and
overlaps from the kit's nfet_01v8_lvt parameters (3.5 fF of devices on BL7,
within 5 % of the whole).

### Bench column

A DC current sees only the cells on its bitline, so bench `column`
(`benches/column.py`) runs on array_column, the generator at 16 rows by 1
column of bitcell with its dummy rows, straps and ring. One ngspice session
a sample holds BL0 and BLB0 at VDD, with every core cell set to Q = 0 and
gmin at 1e-18 S. At the first point WL0 is at VDD, and the current into BL0
is the read current of row 0 and the leakage of the 17 other cells on BL0
(15 of the core and the two dummies, all holding 0 on BL). At the second WL0
is low and row 0 is forced to hold 1, so that its access device carries
nothing, and the current is the 17 cells' leakage alone. `iread_col_log` is
log10 of the difference and `ileak_col_log` log10 of the second. A run
whose cells do not hold their data fails. Sign-off run of the array's
landing, 40 samples at each corner (`doc/runs/signoff-2026-12-25-array.md`):

| corner | `iread_col_log` mean, sigma | `ileak_col_log` mean, sigma | read current, mean | leakage of 17 cells, mean | read to leak, 4 sigma (at least 10) |
|---|---|---|---|---|---|
| tt, 27 C | -6.3997, 0.1014 | -11.4975, 0.0653 | 398 nA | 3.2 pA | 26950 |
| ss, -40 C | -7.4635, 0.1608 | -14.8944, 0.0884 | 34.4 nA | 1.3 fA | 2.72e6 |
| ff, 125 C | -5.7562, 0.0625 | -8.8335, 0.0455 | 1.75 uA | 1.47 nA | 442 |

The goal `column_read_to_leak_4sigma_X` is 10 ** (mean - 4 sigma) of the
read over 10 ** (mean + 4 sigma) of the leakage, at least 10.
`tests/test_column.py` holds the nominal column at tt, ss and ff to the
bench cell of the same corner: the read within 1 % of the cell's
`iread_log`, the leakage within 10 % of 17 times its `ileak_log`. The
column leaks 4 % less than 17 lone cells at ff, because two rows share each
bitline contact and each cell brings half the drain junction of the lone
cell.

### Rival tiles

tile_minl and tile_ratio are the generator at 3 rows by 8 columns of
bitcell_minl and bitcell_ratio between two strap columns of their own
height, with no replica, dummies or ring. They are cells of the library, so
signoff's own DRC, LVS and extraction judge the rival cells and their
straps in context. They stand in for the lone-cell items that signoff
cannot serve (see Sign-off).

## Column periphery

### The slice column_io

`column_io` stands under two columns, the second the mirror of the first,
so it is two bitcell widths wide (3.96 um), taken from the bitcell
generator so that it follows the sizing. Its device table is
`sustainbitcells/periphery/column.py`, which writes `xschem/column_io.sch`
and its symbol (marked as written by it), and `sustainbitcells/periphery/slice.py`
draws the layout. Each column holds, from the array down:

| part | devices, W / L (um) a finger | what it does |
|---|---|---|
| precharge and equaliser | PBL, PBLB pfet 0.84 / 0.5, PEQ pfet 0.84 / 1.0, gates on PCH_B | pull BL and BLB to VDD and to each other while PCH_B is low |
| keepers | KBL, KBLB pfet 0.84 / 1.0, each gate on the other bitline | hold the high bitline at VDD against leakage once the low one has fallen |
| data inverter | IDP, IDN 0.84 / 0.35 | dn, the inverse of D |
| write driver | six stacks a bitline, each WE_EN over data, nfet 0.84 / 0.35 | with WE_EN high, D high pulls BLB and D low pulls BL to VSS |
| sense amplifier | StrongARM: tail nfet 0.84 / 1.0 on SAE, the matched_pair (BL on GA, BLB on GB), cross-coupled nfets 3 fingers of 0.84 / 0.35 and pfets 2 fingers of 0.84 / 1.0, four reset pfets 0.84 / 0.5 | while SAE is low the latch nodes oa, ob and the pair's drains sit at VDD; SAE high fires it, BL above BLB pulls ob low |
| kick capacitors | KA, KB nfet 2 fingers of 0.84 / 0.84, gate on oa or ob, channel on SAE | lift oa and ob alike as SAE rises, so that the input pair works on the bitline difference longer before the cross-coupled devices take over and the latch's own mismatch counts less |
| output latch | inverters 0.84 / 0.5 from oa and ob, a NOR latch of 0.84 / 0.5 | Q takes the decision while SAE is high and holds it while SAE is low, until the next read |

No pfet that hangs on a bitline is shorter than 0.5 um, and the keepers and
the equaliser are 1 um long, because at ff and 125 C a 0.5 um pfet leaks
about 95 nA into a falling bitline and a 1 um one about 12 nA. The write
driver has six stacks a bitline because with two the written bitline sat at
27 mV at ff and 125 C and raised the 4 sigma cell's write need by 38 mV (see
the review in `doc/design_review.rst`). With the kick capacitors the
sense offset sigma at ss is 5.231 mV in column 0 and 4.652 mV in column 1
(the table below).

The layout runs down the slice: the VDD and PCH_B rails, the n-well tap,
one chain of precharge, equaliser and keepers, the data inverters, the
write drivers of BL (12 gates a column) with a P+ tap above them, the WE_EN
rail, the write drivers of BLB, the VSS rail, then column 0's matched pair
and latch and column 1's. Column 1's bitlines pass over column 0's pair and
latch on metal 4, D0 and D1 come up from the bottom on metal 4, and SAE
runs down both edges on metal 3, so that every line that moves in a read
passes over both sides of a latch alike. The ports VDD, VSS, PCH_B, WE_EN
and SAE are rails across the slice, so slices side by side share them. It
is 3.960 x 132.710 um (525.53 um2), about 2.9 times the height of the array
above it: the pair's length, the 1 um devices and the write stacks are
stacked along the column because the pitch is 1.98 um a column.

`column_strap` is the slice under a strap column, 1.04 um wide: it carries
every rail across and joins the VDD and VSS straps of the array's strap
column to the slice's rails.

### column_pair

The strap every 8 columns shifts columns 8 to 15 by the strap's width, so
the row of slices is placed by `sustainbitcells.rowplan`, the same plan that
places the array's columns and strap columns. A slice serves an even column
and the odd one after it, so columns 7 and 8, on both sides of the middle
strap, belong to the slices of columns 6 and 7 and of 8 and 9. The cell
`column_pair` is therefore columns 6 to 9 of the array generator with the
middle strap column between them (`column_pair_array`, 16 rows, the dummy
rows, the strap columns at both sides and the ring), with two column_io and
three column_strap under them: 13.490 x 178.270 um, 712 devices, 29 ports.
It is a cell of the sign-off, so DRC, LVS, extraction and LEF judge the
slices at the block's column positions across the shift, and
`tests/test_periphery.py` holds each slice's bitline tracks to its
columns'.

### Bench senseamp

Bench `senseamp` (`benches/senseamp.py`) runs on the extracted column_io,
one ngspice session a sample, with both columns' bitlines held by sources,
the higher at VDD. SAE rises at 2 ns with a 0.2 ns edge. A switch presets Q before SAE
rises: against the expected decision at the ends of the search, so that Q
must flip both ways, and low at every probe of the bisection. For each column
it bisects BL - BLB between -100 and +100 mV to 0.5 mV, changing the
sources by `alter` between transients, and prints `sense_offset_mv`
(column 0) and `sense_offset_odd_mv` (column 1): the input at which the
column turns from reading 0 to reading 1. A sample that reads the same at
both ends, a latch whose outputs stay within 10 mV of each other, or a Q on
the wrong side of VDD/2 voids the run. Sign-off run of the column
periphery's landing, 40 samples at each corner
(`doc/runs/signoff-2026-12-25-column.md`):

| corner | column 0 mean, sigma (mV) | column 0 \|mean\| + 4 sigma (mV), at most 30 | column 1 mean, sigma (mV) | column 1 \|mean\| + 4 sigma (mV), at most 30 | pair sigma (mV) |
|---|---|---|---|---|---|
| tt, 27 C | 1.01, 5.247 | 22.00 | -1.04, 4.665 | 19.70 | 3.735 |
| ss, -40 C | 0.98, 5.231 | 21.90 | -1.09, 4.652 | 19.69 | 3.739 |
| ff, 125 C | 0.48, 6.234 | 25.41 | -1.38, 6.357 | 26.80 | 3.743 |

Every goal `sense_offset_4sigma_X` and `sense_offset_odd_4sigma_X` is met.
At tt the amplifier's sigma is 1.40 (column 0) and 1.25 (column 1) times
the pair's, within the goals' 0.8 to 2, which catch a factor of 2. Taken in
quadrature, the rest of the amplifier adds 3.7 and 2.8 mV. The bench does
not part that rest by device. By the kit's Pelgrom term the cross-coupled
nfets (3 fingers of 0.84 / 0.35 um a side) differ in threshold by a sigma
of sqrt(2) * 5.456 / sqrt(0.84 * 0.35 * 3) = 8.2 mV between the sides, which
reaches the input divided by the gain that the pair has built up when they
take over; the kick capacitors exist to raise that gain. Column 1's sigma was 1.3 times column 0's in the run before
the write driver grew (5.20 against 4.00 mV at tt), and is 0.89 times it
now, on the same seeds. Both columns carry the same devices and mirrored
wiring, and ngspice draws a seed's shifts device by device in the order of
the netlist, so the 32 new devices of the write driver drew other shifts
for the amplifiers: the gap between the columns is the scatter of a
40-sample sigma (about 11 % a standard deviation), not a fault of one
side. In the earlier run, a slice without Q0's coupling to the latch and
one with SAE's coupling made equal on both sides left column 1's sigma as
it was.

The bench holds the bitlines by sources. In a read they float on their
capacitance, and the latch's kickback moves them. A probe of the design
review with the bitlines on 13 fF each and the same seeds gave 24.6 and
18.7 mV at tt, 24.1 and 18.9 mV at ss, and 27.3 and 26.8 mV at ff (columns
0 and 1) on this slice; it is not a bench of the sign-off, and the block's
read margin rows, which read with floating bitlines, stand in
`signoff/pending`.

### Bench column_rw

Bench `column_rw` (`benches/column_rw.py`) runs one nominal transient a
corner on the extracted column_pair. Every cell starts holding the inverse
of the first word (an initial condition that the transient frees). The
bench writes the word 1 0 1 0 into row 0 of columns 6 to 9, so that columns
7 and 8 take opposite data across the middle strap, reads it back, writes
the inverse and reads that back. WL0 is driven by the bench at VDD, with no
boost. A run whose cells or output latches lose their data fails. The
timing is the bench's own, the first column of the datasheet
(`doc/sram16x16.rst`):

| corner | precharge | write pulse | SAE after WL | SAE high | largest step |
|---|---|---|---|---|---|
| tt, 27 C | 25 ns | 100 ns | 30 ns | 120 ns | 0.4 ns |
| ss, -40 C | 300 ns | 300 ns | 300 ns | 1200 ns | 1 ns |
| ff, 125 C | 12 ns | 50 ns | 10 ns | 45 ns | 0.2 ns |

Sign-off run of the column periphery's landing
(`doc/runs/signoff-2026-12-25-column.md`):

| corner | `column_errors`, at most 0 | read difference at SAE (mV) | read time, SAE to Q settled (ns) | write time (ns) | precharge after a write (ns) | BL7 slope, first read (mV/ns) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0 | 209.6 | 66.6 | 5.70 | 17.2 | 8.83 |
| ss, -40 C | 0 | 182.5 | 455.6 | 28.5 | 195.8 | 0.759 |
| ff, 125 C | 0 | 273.6 | 23.9 | 2.33 | 7.79 | 38.77 |

Every bit is read back right at every corner. The read difference is the
least over four columns and two reads, the times the longest. The read time
is mostly the StrongARM's regeneration at 0.6 V and the output latch; at ss
Q settles 456 ns after SAE rises. The slope is BL7's fall from 10 to 50 mV
below its start in the first read. `tests/test_column_rw.py` holds it to
the bench cell's read current over BL7's capacitance with its devices, both
at tt (see Second calculations).

## Row periphery

The row periphery `row_io` stands on the right of the array and drives its
wordlines. Its circuit is set by a device table in
`sustainbitcells/periphery/row.py`, which also writes its xschem
schematic `xschem/row_io.sch` (marked as written by it). It is not drawn
yet, so `unbuilt:cell:row_io` stays on `signoff/pending`.

| port | use |
|---|---|
| A0 to A3 | row address |
| WLEN | wordline enable; the selected wordline follows it |
| RWLEN | replica wordline enable |
| KICK | lifts the selected wordline above VDD through its kick capacitor |
| WL0 to WL15 | wordlines, to the array's right side |
| RWL | replica wordline, to the replica column |
| VDD, VSS | supplies |

Each row holds a NAND of the predecoded lines PA(r mod 4) and PB(r div 4),
whose output `selb` drives the pull-down and, through an inverter, a NAND
with `kickb` and `kickdd` that drives the pull-up's gate. A NOR of `selb`
and `kickdb` drives the row's kick node, which is high only on the
selected row during a kick. WLEN enters through the predecoder of A1 and
A0, so each row's NAND is gated by it. `kickb`, `kickdb` and `kickdd` are
KICK after one, three and five inverters. When KICK rises, `kickb` turns
every pull-up off two inverter delays before the selected row's kick node
rises; when it falls, the kick node falls first and `kickdd` turns the
pull-up back on two delays later, so that the pull-up never fights the
kick. The replica wordline's driver is a row's path with its other inputs
at VDD, and gates that only load its nodes give them a row's fan-out.

| device | size (um) | why |
|---|---|---|
| logic nfets and pfets | 0.42/0.35 | nfet_01v8_lvt is weakest at 0.15 um at ss and -40 C; with 0.15 um nfets the first schematic's wordline did not reach VDD/2 within 1.1 us of WLEN at ss |
| kick buffers of `kickb`, `kickdb` and `kickdd` | 4 fingers of 0.42/0.35 | each drives 32 gates; with one finger the kick node took 106 ns at ss to reach 90 % |
| kick node's pfets | 2 fingers each of 0.42/0.35 | |
| wordline pull-up | 3 fingers of 0.42/0.5 | the only pfet on a boosted wordline, so its leakage sets the held boost at ff and 125 C |
| wordline pull-down | 2 fingers of 0.42/0.35 | |
| replica pull-up | 1 finger of 0.42/0.55, and 4 nfet gates of 0.42/0.35 on RWL | RWL carries about 40 % of a wordline's load and must rise no earlier than the latest wordline |
| kick capacitor | sky130_fd_pr__cap_mim_m3_1, 1.5 x 1.0 | 3.8 fF at tt by the kit's model; the write boost part sizes it on its bench |

The kick capacitor is a MIM capacitor of the kit: linear, with its bottom
plate's own capacitance on the kick node rather than on the wordline, and
extracted by Magic as a device. The kit's model grows each side by 0.15 um
and takes 2.0 fF/um2 at nominal capacitance, and 0.055 um and 1.78 fF/um2
at low, 0.245 um and 2.23 fF/um2 at high, so the capacitor is 3.8 fF, 2.9
fF (-23 %) and 4.8 fF (+27 %), while the wordline's gate load does not move
with it. The pull-up's gate, which rises just before the kick, adds to the
boost through its overlap with the wordline. The design review's deck
(row 15 written on the extracted array16x16 with this schematic beside it,
KICK 100 ns long, not a bench of the sign-off) gave these boosts above VDD:

| corner | peak in the window (mV) | least held over the window (mV) |
|---|---|---|
| tt, 27 C | 78.7 | 76.9 |
| tt_lowc (tt, low R and C) | 64.5 | 63.4 |
| ss, -40 C, high C | 89.3 (90.4 over the whole write) | 89.3 |
| ff, 125 C, low C | 59.3 | 0.71 |

At ff the pull-up's leakage drains the boost back to VDD with a time
constant of about 22 ns, so the held boost is the tail of that decay. When
KICK then falls, the kick node takes the wordline about 49 mV below VDD
until the pull-up turns on. A capacitor of gate oxide would track the
wordline's load, but its capacitance would fall as the kick takes its
channel out of inversion; that was not simulated here.

### Bench rows

Bench `rows` (`benches/rows.py`, with its measurement code in
`sustainbitcells/analysis/wordline.py`) will run on the extracted
`array_rows`, array16x16 with row_io beside it. It selects each of the 16
rows in turn in one nominal transient, with KICK low, every bitline held
at VDD, A and WLEN from the bench and RWLEN moving with WLEN. It prints the
slowest rise from WLEN to the selected wordline at 90 % of VDD
(`wordline_rise_ns`), the least time by which RWL crosses VDD/2 after the
selected wordline (`replica_wordline_lag_ns`, at least 0), and the largest
rise of any deselected wordline (`deselected_rise_mv`, at most 50). Until
row_io is drawn, `tests/test_rows.py` runs it on a stand-in: the extracted
array16x16 with row_io's schematic netlist beside it and RWL joined
straight to its driver, without the route it will have along the bottom
of the array. On that stand-in (design stage, not a sign-off):

| corner | `wordline_rise_ns` | `replica_wordline_lag_ns` | `deselected_rise_mv` | wall time, nine runs on eight cores |
|---|---|---|---|---|
| tt, 27 C | 19.82 | 0.28 | 8.2 | 158 s |
| ss, -40 C | 170.5 | 29.8 | 1.8 | 228 s |
| ff, 125 C | 10.63 | 0.34 | 8.7 | 161 s |

The replica's pull-up was first two fingers of 0.42/0.5 um with no loads
on its path, and RWL then crossed VDD/2 3.5, 35.8 and 1.9 ns before the
latest wordline at tt, ss and ff. With a row's fan-out on its path, one
finger of 0.42/0.5 um still came 1.06, 3.98 and 0.40 ns early; 0.55 um with
four gates on RWL gave the figures above. The route along the bottom of
the array will add to RWL's load, which only delays it further. A
deselected wordline rises when its neighbour rises, through their coupling
in the array. `tests/test_rows.py` also compares the driver's
rise at tt with the charge of the wordline's capacitance, from an AC run of
the extracted WL7 and of row_io's own load on it, over the pull-up's
current from a DC run, within 0.8 to 1.6.

## Sign-off

`signoff run signoff/sram16x16.toml` judges DRC, LVS, extraction and LEF of
all fourteen cells and runs bench `cell` on the extracted bitcell over 40
mismatch samples (seeds 1 to 40) at each corner: tt (27 C), ss (-40 C) and
ff (125 C) of the specification, and the project's own skewed corners sf and
fs at -40 and 125 C (`signoff/skewed.toml`, written by
`signoff/skewed_rows.py`), all at 0.6 V. Bench `pair` runs on the
extracted matched_pair and bench `column` on the extracted array_column,
each over 40 samples at tt, ss and ff (rows in `signoff/pair.toml` and
`signoff/column.toml`), and bench `array_caps` on the extracted array16x16
at each corner, nominal (`signoff/array.toml`). Bench `senseamp` runs on
the extracted column_io over 40 samples at tt, ss and ff
(`signoff/senseamp.toml`), and bench `column_rw` on the extracted
column_pair at each corner, nominal (`signoff/column_rw.toml`). It also plants the faults
`access_l_min`, `replica_length` and `guard_ring_removed` (see Planted
faults).

Two checks of signoff can't serve this library. Cells that signoff itself
judges stand in for them:

| item | what signoff does | what stands in |
|---|---|---|
| DRC of bitcell_minl and bitcell_ratio | one tap cell serves the whole library, so cells of another height are judged without taps | DRC of tile_minl and tile_ratio in the same `signoff run`: Magic's full rules and the kit's KLayout deck on 3 mirrored rows of 8 columns of each rival cell between its strap columns |
| LVS of the strap cells | refuses a schematic that holds no device | LVS of tile_minl and tile_ratio (tapstrap_minl, tapstrap_ratio) and of array_column and array16x16 (tapstrap, and tapstrap_cut in array16x16), which join every strap's taps, rails and wordline feedthrough to the cells around it |

Their rows stand in `signoff/pending` with the reason. The project keeps no
DRC or LVS runner of its own.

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
| `snm_gap_mv` | each lobe found again as the largest series noise at which the N-curve keeps three zeros, to 0.5 mV; the largest distance between a butterfly lobe and its N-curve lobe, over both lobes of hold and read |
| `write_boost_mv` | least rise of WL above VDD, on a 1 mV grid from -200 to +300 mV, at which a 100 ns pulse writes the cell and the cell keeps the data 200 ns after WL falls (storage nodes at least VDD/2 apart the right way); each side in turn, the worse kept; a cell not written at +300 mV voids the run |
| `write_boost_dc_mv` | the same search with the DC criterion (the write N-curve has its one zero on the written side), at or below the transient need; a sample whose DC need exceeds its transient need voids the run |
| `iread_log` | log10 of the current from a precharged bitline into the side that holds 0, WL at VDD, taken at the cell's own stable point (the low zero of the N-curve, read bump included); the weaker side |
| `ileak_log` | log10 of the bitline current with WL at VSS and both bitlines at VDD into the side that holds 0; the leakier side |
| `read_to_leak` | read current over 15 times the leakage, of the same sample |
| `pstat_pw` | VDD times the currents of the supply and both bitline sources with WL at VSS and both bitlines at VDD, mean of the two data states |
| `svnm_mv`, `sinm_ua`, `wtv_mv`, `wti_ua` | margins of the read N-curve of each storage node, the worse node, for the datasheet |

The searches start from what the sample has already shown, and each
narrowed bracket is tried at both ends before it is used:

- Each noise lobe is sought first between 0.45 mV below and 0.05 mV above
  the butterfly lobe of the same sample, which takes two N-curves. Counted
  on the 2 mV grid, the pair of zeros vanishes just before it would meet, so
  the N-curve lobe lies at or a little below the butterfly lobe.
- The DC write need is sought first from the transient need down to 64 mV
  below it. The probes fall where the line through the margins of the
  nearest written and unwritten points crosses zero. The margin is the
  least current by which the write N-curve clears zero where the old state
  would sit. The pass or fail of each probe still comes from the count of
  zeros alone.

Where a narrowed bracket misses, the bench prints that the full bracket is
searched and searches it, so a narrowed bracket never sets a figure of its
own. The read butterfly takes its curves from sweeps of Q and QB that run
past both rails, and these same sweeps give the read currents and the read
N-curves.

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
0.0053 pW at ss and 70 nW at ff. At sf both skewed corners meet every row.
At fs and -40 C the write boost mean and its 4 sigma goal fail, and so does
the hold SNM goal. At fs and 125 C the hold SNM mean and its 4 sigma goal
fail, and so do the read SNM and read to leak goals. They stand in
`signoff/pending` with their figures, because the area row forbids the
length they need.

### Cost of bench cell

One sample of the bench at four corners, before the narrowed searches
(commit 3293e32) and after them (commit 3ca6c28), on sample 1 of the
extracted bitcell of the sign-off run of the column periphery. Each figure
is the median of three runs under cProfile on an idle 8-core AMD EPYC
machine with 24 GB (`doc/runs/compare_cell.py profile`). The start is the
interpreter, NumPy and reading the kit's models. The read butterfly now
sweeps past both rails, and its sweeps also give the read currents and
margins, so the butterflies take longer and the currents less.

| group (s) | tt, 27 C | ss, -40 C | ff, 125 C | fs, -40 C |
|---|---|---|---|---|
| butterflies of hold and read | 0.23 / 0.27 | 0.34 / 0.38 | 0.20 / 0.22 | 0.23 / 0.25 |
| noise lobes of hold and read | 1.50 / 0.28 | 1.97 / 0.33 | 1.36 / 0.21 | 1.55 / 0.25 |
| transient write search | 0.25 / 0.28 | 0.25 / 0.25 | 0.24 / 0.25 | 0.27 / 0.26 |
| DC write search | 0.70 / 0.21 | 0.94 / 0.56 | 0.64 / 0.16 | 0.70 / 0.32 |
| currents and read margins | 0.37 / 0.14 | 0.54 / 0.18 | 0.35 / 0.11 | 0.38 / 0.13 |
| start | 0.38 / 0.36 | 0.37 / 0.48 | 0.38 / 0.38 | 0.37 / 0.36 |
| whole sample | 3.43 / 1.54 | 4.41 / 2.18 | 3.17 / 1.33 | 3.50 / 1.57 |
| after over before | 0.45 | 0.49 | 0.42 | 0.45 |

Both versions ran on every sample of the seven corners, 280 in all, and
every figure agreed (`doc/runs/cell-bench-speed-2026-12-25.md`). The ten
figures that come from no search were equal as printed in every sample, the
write needs of both sides were equal, and the N-curve lobes moved by at most
0.48 mV, within their 0.5 mV resolution. The bench took 456 s over the 280
samples against 1037 s before, on four workers of the same machine.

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

The periphery's benches have their own comparisons, from the runs of
`tests/test_senseamp.py` and `tests/test_column_rw.py` in the column
periphery's landing, on the netlists built there:

| figure | compared with | bench | second calculation |
|---|---|---|---|
| sense offset (tt, schematic of column_io, nominal and seed 3) | the same bench with a 10 mV source planted between BL0 and gate A of column 0's pair | nominal 0.0 mV, seed 3 -1.0 mV | 10.0 and 9.0 mV: moved by +10.0 mV, column 1 unmoved; a lost factor of 2 or a swapped sign would move it by 5 or -10 mV |
| sense offset, sense of the input (tt, schematic) | column 0 with every net swapped with its twin on the other side | -1.0 mV (seed 3), +10.0 mV (nominal, planted) | +1.0 and -10.0 mV, column 1 unmoved |
| BL7's slope in the first read (tt, schematic of column_pair) | the bench cell's read current over BL7's capacitance with its devices, by an AC run at the read's starting point | 22.32 mV/ns | 3.973e-7 A over 18.18 fF: 21.85 mV/ns (1.02) |
| the same on the extracted column_pair | the same | 8.83 mV/ns | 3.973e-7 A over 46.40 fF: 8.56 mV/ns (1.03) |

The tests hold the slope within 25 % of I / C, which catches a factor of 2
or a slope taken on the wrong edge.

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
cannot be aimed at.

| fault | patch | aimed at | result |
|---|---|---|---|
| `replica_length` | `tests/faults/replica_length.patch` draws array16x16's four active replica cells with a cell whose access devices are 0.02 um longer (0.24 um), inside the bitcell's own frame, in the layout only; the build redraws that cell and array16x16 | `lvs:array16x16` | caught (see below) |
| `guard_ring_removed` | `tests/faults/guard_ring_removed.patch` draws array16x16 without its guard ring; the build redraws array16x16 | the guard-ring check, which must print "guard ring" | caught |

The bitcell generator grows the cell with its access length, so the patch
draws the longer devices within the frame of the array's own cell. The
access gate may grow by up to 0.025 um there before it meets the poly pad's
edge, and 0.02 um is 9 % of the length, far past LVS's 1 %. The patch
lengthens the active replica cells only. Lengthened, the inactive and dummy
replica cells' access devices part from their parallel twins in the load
columns and dummy rows, which LVS would report as a count of devices rather
than as a length. A run of the patched copy on the array's landing
(`signoff run` of a configuration that lists array16x16 alone, `--only
drc,lvs`) gave:

    FAIL  lvs          0 of 1 items passed, 17 s
            fail array16x16: xr0_r/XPG1 is nfet_01v8_lvt W=0.42 L=0.22 in the schematic and W=0.42 L=0.24 in the layout; xr0_r/XPG2 is nfet_01v8_lvt W=1.68 L=0.22 in the schematic and W=1.68 L=0.24 in the layout; xr1_r/XPG1 is nfet_01v8_lvt W=0.42 L=0.22 in the schematic and W=0.42 L=0.24 in the layout; ...
    PASS  drc          1 of 1 items passed, 43 s

XPG2 is the four active cells' QB-side access devices, which LVS merges as
one of W = 1.68 um. With the ring removed, the same run of the patched copy
passed DRC, LVS, extraction and LEF of array16x16, since the straps still
tie the substrate and the ring holds no device, so only the guard-ring
check catches it; it printed `FAIL: guard ring missing or broken: no closed
P+ tap ring in cell array16x16` and exited 1. A passing ring check never
prints the words "guard ring", so the fault's `says` cannot match a clean
run.

## CI wall times

Measured on clean clones with an empty HOME, on this machine with `.ci/run`
held to two cores by `taskset -c 0,1`: commit 122e40d before the narrowed
searches of bench cell, commit 5f5ab92 after them, and commit 8ab12d3 with
the row periphery's design stage. Nothing else ran during the first run.
During the second, a few short ngspice runs of the row periphery's design
ran on the other cores for about a minute, and during the third a few Magic
runs of seconds. The times of single benches are the spans of their run
folders, and the sign-off's groups run side by side.

| step | 122e40d | 5f5ab92 | 8ab12d3 |
|---|---|---|---|
| install Debian and Python packages, check tools | 6 s | 4 s | 5 s |
| pytest, with the bench comparisons | 162 s (1115 tests) | 142 s (1223 tests) | 289 s (1319 tests) |
| `signoff run`: DRC, LVS, extraction and LEF of fourteen cells | 12, 17, 17 and 4 s | 10, 14, 14 and 3 s | 9, 13, 13 and 4 s |
| `signoff run`: bench cell, 280 runs at seven corners | 602 s | 256 s | 242 s |
| `signoff run`: bench pair, 120 runs at three corners | 17 s | 17 s | 18 s |
| `signoff run`: bench column, 121 runs | 42 s | 43 s | 37 s |
| `signoff run`: bench array_caps, 3 nominal runs | 24 s | 12 s | 11 s |
| `signoff run`: bench senseamp, 120 runs at three corners | 370 s | 380 s | 361 s |
| `signoff run`: bench column_rw, 3 nominal runs | 29 s | 23 s | 12 s |
| `signoff run`: all benches (group spec) | 1072 s | 759 s | 710 s |
| `signoff run`: faults access_l_min, replica_length and guard_ring_removed | 130 s | 59 s | 59 s |
| `make test` | 1384 s | 975 s | 1071 s |
| whole `.ci/run` | 1390 s (23.2 minutes) | 979 s (16.3 minutes) | 1076 s (17.9 minutes) |

Bench cell's span fell from 602 s to 256 s, and the fault access_l_min,
which runs bench cell at one corner, took 59 s against 130 s. The row
periphery's design stage adds about 2.5 minutes of pytest, most of it one
run of bench rows at tt on its stand-in (`tests/test_rows.py`). The column
periphery added about 8 minutes to the first run: bench senseamp, bench
column_rw, the tests of the slice and its benches (91 s on the same two
cores), and the extraction and drawn checks of column_io and column_pair.
The machine's load moves these times: bench cell took 1289 and 1558 s in
two CI runs of the array's landing on the same two cores, whose whole runs
took 35.7 and 43.0 minutes.

## Not built yet

The row periphery's layout (`row_io` and `array_rows`, with the rows of
bench `rows` in `signoff/rows.toml`) and its boost, the replica timing with
the replica column's slice, the control and the block with its pattern
bench are not built yet. Their rows stand in `signoff/pending` (among them
the read margin rows, which need the replica timing), and
`doc/sram16x16.rst` describes the block as it will be built. The array,
the column periphery and the primitives are the parts it is assembled
from, and the row periphery's circuit and bench exist at their design
stage.
