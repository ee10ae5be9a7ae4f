Design review
=============

The plan of sram16x16 was reviewed before the first cell was drawn, and a
second review of the plan followed. Each finding below is kept with its
failing case, its fix and the test or run that covers it. Where that test
belongs to a part that is not built yet, the part is named, and the open
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Dummy edge rows tied to VDD short every bitline and the replica
       bitline to VDD, so no read discharges a bitline.
     - high
     - Dummy bitlines stay on the column untied, their WL at VSS and Q, QB
       tied through the ports. The wordline is broken between the replica
       column and column 0.
     - The LVS of ``dummy_row`` and of ``array16x16`` in ``signoff run``,
       against schematics in which the dummies' bitlines are the columns'
       own and every bitline of the array carries its 18 cells
       (``tests/test_array.py`` counts them in the generated schematic).
       ``array16x16`` passes with 32 separate bitlines, RBL and RBLB in the
       run of the array's landing. The pattern bench follows with the block
       part.
   * - 2
     - The sizing judged only tt, ss and ff. At fs and 125 C the hold SNM
       mean minus 4 sigma was 9 mV for uniform +0.10 um.
     - high
     - The sweep judges every bitcell row at sf and fs, -40 and 125 C, and
       the own rows of ``signoff/skewed.toml`` hold the chosen cell there
       after extraction.
     - ``sizing/sweep.csv`` of the sweep of 2026-12-25 and the skewed rows of
       ``signoff run``. The sf corners are met. At fs the chosen cell
       (dL = 0.07 um) misses the hold row at 125 C and the hold and write
       goals at -40 C, the area row forbids meeting them, and they stand in
       ``signoff/pending`` with their figures.
   * - 3
     - An SNM of zero hid a cell with no second stable state.
     - high
     - Every SNM is signed and negative where a lobe is missing. The two
       lobes are kept apart at the diagonal, so a lobe that crosses it never
       lends its margin to the other side.
     - ``tests/test_snm.py``: one-lobe curves in both orders give a
       negative SNM, ideal curves in both orders give the hand-computed
       square. The bench ``cell`` prints the signed figure.
   * - 4
     - The N-curve row compared the same equilibria twice and could not
       catch a lost 1/sqrt(2) or a swapped lobe.
     - high
     - One instance per sample. The SNM is found a second time from
       N-curves under series noise, and the row ``snm_check`` holds the gap.
     - Bench ``cell`` runs every analysis of a sample on one instance of a
       split copy of the extracted netlist and prints the lobe-by-lobe gap
       (worst 0.76 mV at tt, ss and ff in the run of 2026-12-25).
       ``tests/test_bench_cell.py`` applies ``tests/faults/snm_lost_root2.patch``
       and ``snm_swapped_lobes.patch`` to a copy of the analysis, and the
       check catches both, while the clean copy stays under 3 mV.
   * - 5
     - The write need was a DC criterion, while writes are 100 ns pulses.
     - high
     - ``write_boost_mv`` is found on a transient within the write window,
       with the DC need printed beside it.
     - Bench ``cell``, which fails a sample whose DC need exceeds its
       transient need. ``tests/test_bench_cell.py`` repeats the writes of one
       sample at tt and one at ss in a plain deck with ``.ic``, written at the
       need and not written 5 mV below it.
   * - 6
     - The boost window was empty at the smallest upsize.
     - high
     - The sweep keeps the 4 sigma need below about 75 mV, or the kick
       capacitor tracks the load.
     - The sweep holds the 4 sigma need under 74.8 mV less its margin at tt,
       ss and ff, on the schematic and on the extracted layout. The
       extracted layout needed 25 to 33 mV more at ss on seeds 1 to 40 than
       the schematic, which moved the pick from dL = 0.045 to 0.07 um (62.7 mV
       at ss). The ``boost_headroom`` goals and the crossing run follow with
       the block.
   * - 7
     - Replica timing left the 4 sigma cell below the sense amplifier's
       offset.
     - high
     - At least 4 replica cells, a sense pair with a 4 sigma offset of at
       most 30 mV, and a read margin row.
     - The read margin row (column periphery part).
   * - 8
     - The CI plan added up to 65 minutes.
     - high
     - Every analysis of a sample runs in one ngspice process, rival
       benches run outside CI, and faults aim at one corner.
     - The wall times of each CI step in the README.
   * - 9
     - The area row caps the uniform upsize near 0.06 um, and the plan
       could not tell the area of a size without drawing it.
     - medium
     - ``sustainbitcells.bitcell.footprint`` gives width, height and area
       for any lengths and widths, and ``largest_uniform_upsize`` the
       largest uniform upsize within an area ratio.
     - ``tests/test_area.py`` holds the footprint to the drawn LEF and GDS
       of all three variants. The ``area_ratio`` goal is judged by
       ``signoff run``.
   * - 10
     - The first planted fault (access length back to the least) cannot
       fail its target row.
     - medium
     - None to the design. The fault is kept and its miss is listed.
     - The ``[[fault]]`` entry ``access_l_min``, aimed at
       ``read_snm_mean_ff``. In the run of 2026-12-25 the faulted cell's mean
       was 118.6 mV against 115.5 mV clean, and its miss stands in
       ``signoff/pending``. No other row moves past its limit, so there is
       no second entry.
   * - 11
     - Hold SNM mean minus 4 sigma moved by 6 mV (one standard deviation)
       between seed sets and with the device order.
     - medium
     - Every pick keeps two standard deviations of margin over several seed
       sets and is confirmed on the extracted cell.
     - ``sizing/sweep_picks.json``: each goal of the pick clears its limit by
       12 mV or two standard deviations over five seed sets of 40, on the
       schematic and on the extracted layout. The largest was 15.4 mV (read
       SNM at ss, extracted).
   * - 12
     - At the default gmin of 1e-12 S the leakage figure read ngspice's own
       conductance.
     - medium
     - Every analysis runs with gmin at 1e-18 S. At ss and -40 C the
       bitline leakage of one cell was 6.85e-16 A at 1e-15 S, 8.50e-17 A at
       1e-18 S and 8.44e-17 A at 1e-21 S, so 1e-15 S was still too high for
       this cell.
     - ``tests/test_bench_cell.py`` runs the leakage at 1e-18 and 1e-21 S and
       fails if they differ by more than 5 %. The same comparison at 1e-15
       and 1e-18 S stays in as an expected failure.

Second round of the plan review
-------------------------------

The second round of the plan review read the plan of the primitives, the
array and the column periphery. Its findings 13 to 17 continue the numbers
of the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The bitcell contacts its wordline poly on both side edges and the
       strap carries the wordline on metal 1, so a replica column beside
       column 0 joins RWL to every WL.
     - high
     - A strap without the wordline feedthrough (``tapstrap_cut``) stands
       between the replica column and column 0, and the dummy rows carry it
       at that position too.
     - The LVS of ``array16x16`` in ``signoff run`` against a schematic
       that keeps RWL and WL0 to WL15 apart, which passes in the run of the
       array's landing. ``tests/test_array.py``: the block's strap positions
       cut both sides of the replica column, a row without either cut is
       refused, and a drawing whose strap would join RWL to the load
       columns' VSS wordline is refused.
   * - 14
     - Replica cells tied at Q skip their pull-down.
     - high
     - The active replica cells tie only QB to VDD.
     - ``array16x16``: its replica cells tie only QB to VDD (the LVS of the
       array against a schematic in which each replica cell's Q is its own
       net), and ``tests/test_array.py`` holds those nets. Row
       ``replica_load`` holds RBL's drawn load at 1.05 times 4 differential
       bitlines. The read margin row with the replica's own mismatch
       follows with the column periphery part.
   * - 15
     - Sixteen slices at the cell pitch drift off the columns across the
       middle strap, and the pair had no width limit.
     - high
     - The pair takes the slice width as a parameter, from the bitcell
       generator's width, stacks its fingers along the column where they do
       not fit across, and is held to 24 mV of the 30 mV. The slices follow
       ``sustainbitcells.rowplan``, the positions the dummy row uses.
     - Row ``pair_width`` (matched_pair 3.96 um wide, at most two bitcell
       widths, a limit that ``tests/test_pair.py`` holds to the generator)
       and the goals ``pair_offset_4sigma_tt``, ``_ss`` and
       ``_ff`` (17.2 mV) in the run of 2026-12-25. ``tests/test_pair.py``
       refuses a pair that fits no slice. The slices stand at the column
       positions across the middle strap in ``column_pair`` (columns 6 to
       9), whose DRC, LVS, extraction and LEF pass in the run of the column
       periphery's landing, and ``tests/test_periphery.py`` holds every
       slice's bitline tracks to its columns' across the pitch shift.
   * - 16
     - A longer replica access device grows the cell and breaks DRC, so
       the replica-length fault is caught for the wrong reason.
     - high
     - The patch keeps the replica inside the array's cell frame.
     - The fault ``replica_length`` in ``signoff run``, caught by the LVS of
       ``array16x16``. A run of the patched copy passed the DRC of
       ``array16x16`` and its LVS named the replica devices' length
       (0.24 against 0.22 um) and nothing else (README, Planted faults).
   * - 17
     - The new benches had no line in the CI budget.
     - medium
     - Every bench has a line in the CI times of the README.
     - Bench ``pair``: 120 runs, measured in the CI run of its landing.
       Bench ``column`` runs on ``array_column``, one DC session a sample,
       and bench ``array_caps`` reads the bitline capacitance from the
       whole array's extraction; both are timed in the CI run of the
       array's landing (README, CI wall times). Bench ``senseamp`` runs
       every step of a sample in one ngspice session, changing the inputs
       by ``alter``, and it and bench ``column_rw`` are timed in the CI run
       of the column periphery's landing.

Parts of the primitives
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - What could go wrong
     - Covered by
   * - Dummy edge row
     - A tie that shorts a bitline to a rail, a missing tie, or a WL segment
       left floating between cut straps.
     - LVS of ``dummy_row`` with 36 separate ports, ``tests/test_dummyrow.py``
       (ties land on Q's pull-down contact and the QB bus only and keep the
       metal 1 spacing, every run of cells has a strap that ties its
       wordline, the generated schematic ties every cell).
   * - Column positions
     - Cells that do not abut, or mirror so that two right edges meet.
     - ``tests/test_dummyrow.py``: slots abut without gaps, cells alternate
       from unflipped within each run, bad strap positions are refused.
   * - Guard ring
     - A ring too narrow for its contacts, a stretch without contacts, or a
       ring that is not closed.
     - ``tests/test_guardring.py`` (refusals just below and at the least
       width and pitch, every point within half a pitch of a contact, one
       closed polygon with a hole) and the ring inside ``matched_pair``,
       which passes DRC, LVS and extraction in ``signoff run``.
   * - Guard-ring check
     - A check that passes a broken or partly contacted ring, or passes on
       an unreadable file.
     - ``tests/test_ringcheck.py`` and ``tests/test_pair.py`` (matched_pair
       passes, the same pair drawn without its ring fails). It reads licon
       only, so contacts without metal are not caught by it but by LVS.
   * - Matched pair
     - Centroids of A and B apart, a dummy that carries current, or a pair
       wider than its slice.
     - ``tests/test_pair.py`` (centroids of the drawn gates coincide, each
       finger has one source and one drain strip, the cell fits the slice)
       and DRC, LVS and extraction of ``matched_pair`` in ``signoff run``.
   * - Bench pair
     - An offset off by a factor of 2 or sqrt(2).
     - Goal ``pair_sigma_over_pelgrom_tt`` (0.967 of the Pelgrom estimate
       of 4.296 mV) and the test that holds that estimate to
       ``pair.pelgrom_sigma_mv``.

Second review
-------------

These cases were found by reading the plan. None of the parts they concern
is built yet, so each rule is written into the part's description in
:doc:`sram16x16` and each case stands in ``signoff/pending`` until its part
and row exist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Failing case
     - Rule
     - Covered by
   * - 1
     - Nothing holds A, D and WE through the cycle, so inputs that move
       after the rising edge of CLK write a second word.
     - A, D and WE are latched, transparent while CLK is low and closed
       while it is high, with setup and hold times in the datasheet.
     - Own rows ``late_input_errors``, ``late_input_bits`` and
       ``input_hold`` of the pattern bench (block part).
   * - 2
     - A checkerboard passes with a decoder that reaches only two rows.
     - D[3:0] of each checkerboard word is XORed with its address in both
       passes, so all 16 words differ, and all words are written before
       any is read.
     - Own row ``pattern_words`` and the row ``pattern_errors`` (block
       part).
   * - 3
     - Boost headroom is judged on the highest peak, so a boost that
       decays within the write window passes.
     - The peak stays held to 100 mV, and an own row per corner holds the
       least boost kept through 100 ns, over every wordline and write, at
       or above that corner's 4 sigma need.
     - Own rows ``boost_held_tt``, ``boost_held_ss``, ``boost_held_ff``
       and ``boost_held_tt_lowc`` with their headroom goals (row periphery
       and block parts).
   * - 4
     - The least clock high time follows the write alone, so a slow
       replica column at ss lets precharge start before sense enable.
     - The datasheet's least high time is the greater of the full write
       time and the ss read time with a 4 sigma slow replica, up to
       latched data, and an own row holds it.
     - Own row ``clock_high_slack_ss`` (block part).

Review of the first cells
-------------------------

The change that added the strap cell of each variant, bench cell with gmin
at 1e-18 S, and the rules above was given to one more reviewer with the plan
and the issues. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The clock high time was defined as the greater of the write window
       and the slow read, so its slack could never be negative, and the
       pattern bench had no slow replica.
     - high
     - The datasheet gives one fixed high time, and the bench reads at that
       time with the replica cells lowered to mean minus 4 sigma of the mean
       of k cells.
     - Own row ``clock_high_slack_ss`` (block part).
   * - 2
     - A block without latches could state a hold time as long as the clock
       high time, the setup time was never tested, and a run that compared
       no bits passed.
     - medium
     - Hold time at most 1 ns, a wrong value until the setup time in some
       cycles, reads and writes mixed, and a bits-compared row.
     - Own rows ``input_hold``, ``late_input_errors`` and
       ``late_input_bits`` (block part).
   * - 3
     - Low capacitance, where the kick gives least, comes only with ff, so
       a tt die at low capacitance could miss its need with every goal met.
     - medium
     - Own corner ``tt_lowc`` with its held-boost row and goal.
     - Row ``boost_held_tt_lowc`` and goal ``boost_held_headroom_tt_lowc``
       (block part).
   * - 4
     - The window of the held boost was not defined.
     - low
     - The 100 ns run from the kick, with the wordline high to the end.
     - The rows ``boost_held`` (block part).
   * - 5
     - A tile of two bitcell columns never abuts two left edges, so a
       bitline near the left edge would pass every tile and fail the array.
     - medium
     - The tile check draws 3 rows of 8 alternately mirrored columns
       between straps, the strap pitch of the array.
     - ``tile_minl`` and ``tile_ratio``, drawn by the array generator at the
       array's strap pitch and judged by signoff's own DRC (they replaced the
       tile check); ``tests/test_array.py`` holds their rows and columns.
   * - 6
     - A strap whose WL feedthrough is cut in the middle could pass the
       strap check.
     - low
     - None needed. The strap check is gone; a strap whose feedthrough is
       cut leaves a wordline segment on no port.
     - The LVS of ``tile_minl``, ``tile_ratio``, ``array_column`` and
       ``array16x16``, whose schematics join each row's wordline across its
       straps.
   * - 7
     - A deck of bare devices without junction areas and perimeters reads a
       fixed junction current at ss about 100 times the channel leakage.
     - low
     - The xschem netlists carry ad, as, pd and ps, and the gmin test runs
       on them.
     - ``tests/test_schematic.py`` fails if a device lacks them.

Parts of the array
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - What could go wrong
     - Covered by
   * - Array generator
     - Rows that do not share their edges, a strap that joins two
       wordlines, a wordline that never leaves the array, a drawn tie that
       its schematic lacks.
     - ``tests/test_array.py`` (row flips alternate from core row 0 and rows
       flipped alike are refused, a strap that would join RWL and VSS is
       refused, a wordline cut short of the right strap is refused, the
       generated schematics are the committed ones, every bitline carries
       18 cells, the replica wordline's vias keep the metal spacing from
       the bitline pads) and DRC, LVS, extraction and LEF of
       ``array16x16``, ``array_column``, ``tile_minl``, ``tile_ratio`` and
       ``dummy_row`` in ``signoff run``.
   * - Replica bitline load
     - A load off by a load column or a bitline, or sized against the
       wrong capacitance.
     - Row ``replica_load`` (0.9 to 1.2 at tt, ss and ff) of bench
       ``array_caps``, whose figures ``tests/test_array_caps.py`` holds to an
       AC run of the capacitors alone, to a hand sum of the drain junctions
       and to the pair's coupling counted twice.
   * - Bench column
     - A read current that includes the leakage, a leakage off by a count
       of cells, cells that lose their data unseen.
     - ``tests/test_column.py``: at tt, ss and ff the nominal column against
       the bench cell (read within 1 %, leakage within 10 % of 17 cells),
       and runs whose cells do not hold, without a netlist or without the
       accessed cell fail.
   * - Stand-ins for the lone rival cells and straps
     - An own DRC or LVS runner that misreads a tool.
     - The own tile and strap checks are gone. ``tile_minl`` and
       ``tile_ratio`` are cells of the library, so signoff's own DRC, LVS
       and extraction judge the rival cells and straps in context, and the
       'tool:' rows of ``signoff/pending`` name them.
   * - Guard ring of the array
     - A ring left out or opened unseen.
     - The guard-ring check on ``array16x16`` and ``array_column`` in
       ``make test``, and the fault ``guard_ring_removed``, which only that
       check catches.

Review of the array floorplan
-----------------------------

The array's floorplan (the load columns, the second cut strap, RWL on metal
2 between RBL and RBLB, the wordlines leaving on the right) was given to one
reviewer with the plan and the issue, before the array was signed off. Its
findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica load was sized against a bitline's own capacitance,
       while the sense amplifier reads BL - BLB with BLB floating, which sees
       the bitline's capacitance to ground and twice the pair's coupling.
       With two load columns RBL was 0.98 of 4 bitlines but 0.79 of 4
       differential bitlines, and the 4 sigma weak cell's difference at ss
       fell from 52.5 to 42.5 mV in the reviewer's schematic-level runs.
     - high
     - A third load column, and the row measured against the differential
       capacitance (BL7 against BLB7 in antiphase).
     - Row ``replica_load``, 1.05 at tt in the run of the array's landing,
       with bounds 0.9 to 1.2 that catch a load column more or fewer and a
       bitline more. The read margin row with the replica's own mismatch
       follows with the column periphery part.
   * - 2
     - At ss and -40 C the replica bitline reached its detector about
       117 ns after the wordline rose, longer than the 100 ns write window
       that the plan named as the block's least clock high time.
     - medium
     - The datasheet's fixed least clock high time covers the ss read with
       a slow replica column, as the plan's second review already asks.
     - Own row ``clock_high_slack_ss`` (block part), in
       ``signoff/pending``.
   * - 3
     - RWL drives 8 access gates and about 13 um of metal 2, a wordline 32
       gates and about 37 um of metal 1, and RWL leaves at the bottom left
       while the wordline drivers will stand on the right. With equal
       drivers the replica starts early: 4 to 14 % less signal at sense
       enable in the reviewer's runs.
     - medium
     - For the row periphery part: drive RWL from a copy of the wordline
       driver on VWL, loaded to a wordline's capacitance.
     - A read of the array with the drawn drivers, within 3 % of the signal
       with ideal wordline steps (row periphery part).

The reviewer also found that the sum of four log-normal read currents
follows their mean rather than the median, so the replica fires about 5 %
early at ss and on time at ff; the load of 1.05 times 4 differential
bitlines takes up part of that. It found the strap plan, the wordline runs,
the new spacings of the replica wordline's vias, the load join and the
wordline exits, the ring's clearances, the replica cell's read current
(32.5 against 32.2 nA at ss), the leakage on RBL (0.06 % of the read at ff)
and both new planted faults sound. It did not check the schematic's pin
offsets against the bitcell symbol, Magic's handling of contacts painted
over subcells, or the coupling between neighbouring columns.

Parts of the column periphery
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - What could go wrong
     - Covered by
   * - Slice generator
     - A slice that leaves its columns' bitline tracks, drifts across the
       strap's shift, or is drawn from another device table than its
       schematic.
     - ``tests/test_periphery.py`` (chains, runs, the write stacks' strips
       and gates, the slice's width from the bitcell generator, its ports in
       the schematic's order, its bitlines on the array's tracks, the slices
       of ``column_pair`` under their columns across the shift) and DRC,
       LVS, extraction and LEF of ``column_io`` and ``column_pair`` in
       ``signoff run``.
   * - Bench senseamp
     - An offset with the wrong sign, off by a factor, taken at an undecided
       or slow decision, or from a latch that did not start reset.
     - ``tests/test_senseamp.py``: a planted 10 mV source on gate A comes
       back within 1 mV, the mirrored column flips the sign, decisions under
       10 mV apart are undecided, ends that resolve alike, swapped ends, a
       dip or a changed repeat fail, and a netlist, corner or vector it
       cannot use fails; the goals ``sense_sigma_over_pair_tt`` and
       ``sense_odd_sigma_over_pair_tt`` hold the sigma within 0.8 to 2 of
       the pair's.
   * - Bench column_rw
     - A bit read wrong unseen, a time taken on the wrong edge, a slope off
       by a factor.
     - ``tests/test_column_rw.py``: crossings and settling on both edges,
       a stuck output counts one error, outputs that never move or lose
       their word, cells that do not hold and a bitline that never falls
       fail; the slope against I / C on the schematic and the extraction;
       row ``column_errors`` at most 0 at every corner.

Review of the column periphery
------------------------------

The column periphery as first drawn (two write stacks a bitline, keepers
and equaliser 0.5 um long) was given to one reviewer with the plan, the
issue and the change, before it was signed off. The reviewer measured on
the extracted ``column_io`` and ``column_pair`` with its own decks. Its
findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - D0 and D1 on metal 4 couple unevenly to the bitlines (D0 to BLB1
       3.30 fF and to BL1 0.055 fF; D1 to BL1 3.20 fF and to BLB1
       1.41 fF; D0 to BLB0 1.33 fF and to BL0 0.13 fF). A D that moves in
       a read moved a bitline difference by 20 to 40 mV.
     - high
     - Not moved in the layout. The rule is written into the slice's ports
       in :doc:`sram16x16`: D must not move in a read from the rise of the
       wordline to the fall of SAE, which the control's input latches keep.
     - Own rows ``late_input_errors`` and ``late_input_bits`` of the
       pattern bench (control and block parts), in ``signoff/pending``.
       No bench of this landing moves D in a read.
   * - 2
     - The two-stack write driver left the written bitline 27 mV above VSS
       at ff and 125 C, and the 4 sigma cell's write need through the
       slice rose over that of a bench bitline at VSS: from 47 to 64 mV at
       tt, 60 to 73 mV at ss and -3 to 35 mV at ff (a proxy cell shifted
       by 71 mV, the reviewer's deck).
     - high
     - Six stacks a bitline, with a P+ tap above the longer chain. The
       same deck on the new slice gave 47.1 against 52.9 mV at tt, 59.8
       against 68.6 mV at ss and -2.7 against 9.0 mV at ff (bench bitline
       against slice): 6 to 12 mV of rise is left.
     - The reviewer's deck, rerun on the slice of this landing (not a
       bench of the sign-off). The boost rows of the row periphery part
       will hold the write through the slice.
   * - 3
     - With the bitlines floating on 13 fF, as in a read, the ff offset
       was 39.9 and 44.4 mV at 4 sigma (columns 0 and 1), over the 30 mV:
       after the latch's kickback of about 80 mV the 0.5 um keepers and
       equaliser leaked unevenly into the bitlines.
     - high
     - Keepers and equaliser 1 um long (about 12 nA of leakage each at ff
       and 125 C against 95 nA). The same probe on the new slice gave
       24.6 and 18.7 mV at tt, 24.1 and 18.9 mV at ss, 27.3 and 26.8 mV at
       ff, 40 samples each.
     - The reviewer's probe, rerun (not a bench of the sign-off; bench
       ``senseamp`` holds the bitlines by sources). The read margin rows
       ``read_margin_tt``, ``_ss`` and ``_ff``, which read with floating
       bitlines (block part), stand in ``signoff/pending``.
   * - 4
     - At ss the read to latched Q took about 540 ns, about 300 ns of it
       in the output latch, which makes the block's pattern bench long.
     - medium
     - None in this landing: 456 ns now at ss (bench ``column_rw``).
     - Row ``column_read_time`` and, for the cycle, own row
       ``clock_high_slack_ss`` (block part), in ``signoff/pending``.
   * - 5
     - Even and odd columns' bitlines differ by 24 % in capacitance (odd
       columns carry about 7 fF more wiring), so a replica matched to one
       parity reads the other early or late.
     - medium
     - For the replica timing part: match the replica to the odd column
       and hold the read margin per parity.
     - Rows ``read_margin_*`` (block part), in ``signoff/pending``.
   * - 6
     - The slice's pfets leaked 67 to 235 nA at ff and 125 C, 8 to 28 % of
       the 846 nA of a weak cell's read.
     - medium
     - Keepers and equaliser 1 um long. The replica column's slice must
       carry the same devices, and the leakage row must count the slice.
     - Bench ``column_rw`` reads every bit at ff (0 errors, 273.6 mV of
       least difference); the replica's slice follows with the replica
       timing part.
   * - 7
     - PCH_B couples 0.334 fF to BL and 0.185 fF to BLB, a built-in offset
       of about 3 mV when the precharge lets go.
     - low
     - None; it is within the offset budget.
     - The floating-bitline probe of finding 3 includes it (column 0's mean
       about +3 mV at tt and ss).
   * - 8
     - SAE carries 71 to 92 fF a slice, and an SAE edge of 20 ns raised the
       offset's sigma.
     - low
     - For the control part: SAE's driver and its edge are specified there.
     - Bench ``senseamp`` fires SAE with a 0.2 ns edge; the control part's
       bench will hold the drawn edge.

Findings 15 and 17 of the second round of the plan review are covered by
the runs named in their rows above.

Third round of the plan review
------------------------------

The third round read the plan of the row periphery and write boost, the
control and timing, the pattern bench and the CI budget, and ran short
decks on the extracted array and on single devices. Its findings 18 to 22
continue the numbers of the second round. The same round replaced the
plan's shared boost rail by a kick capacitor a row, because
pfet_01v8_lvt leaks about as much at ff and 125 C as it drives at ss and
-40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - RWL stayed on through a write, so the replica cells pulled RBL to
       VSS in every write, and RBL (about 68 fF) did not precharge within
       the low time at ss. A read after a write fired SAE at once, and
       nothing gated SAE with WE, so Q took D on writes.
     - high
     - RWL is enabled in reads only (RWLEN) and SAE fires in reads only;
       the replica's precharge is sized for its load; an own row holds RBL
       and every bitline within 10 mV of VDD at the end of the least low
       time at ss.
     - The row periphery drives RWL from its own input RWLEN
       (``row_io``'s device table). The control's bench and the block's
       pattern bench (control and block parts) judge the precharge row and
       the reads after reads and after writes; they stand in
       ``signoff/pending``.
   * - 19
     - The replica was matched to the bare array's bitline, while in the
       block each bitline also carries its column slice, so the ratio falls
       to 0.77 and the weak cell's difference at SAE at ss to 28 mV or less.
     - high
     - The replica column's slice loads RBL with k times a column slice's
       load, and ``replica_load`` is judged again on the block's
       extraction.
     - The control part (the replica column's slice) and the block part
       (``replica_load`` on the block, and the read margin rows), in
       ``signoff/pending``.
   * - 20
     - The input latches opened at the falling edge, which also ends WLEN
       and WE_EN, so an inverted D or A could reach a bitline or another
       wordline while the selected wordline was still high; at ff and
       125 C a nominal cell is written by a 0.45 ns wordline pulse.
     - medium
     - The latches open only after the selected wordline is back at VSS
       and WE_EN has ended.
     - The control's bench (control part) and the own rows
       ``late_input_errors`` and ``late_input_bits`` of the pattern bench,
       in ``signoff/pending``.
   * - 21
     - The wordline's load in a write is 27.74 fF at tt (26.81 fF at ss),
       not 22 to 23 fF, because the access channels on the low bitlines
       turn fully on; a kick capacitor sized on 23 fF gives 88 mV at ss
       and 63 mV at tt_lowc instead of 100 and 75.
     - medium
     - The kick capacitor is sized on the write state, and the boost bench
       writes each row with one bitline of every column at VSS.
     - ``row_io``'s device table sizes the kick capacitor on 27.7 fF. The
       boost bench's peak and held rows at tt, ss, ff and tt_lowc (write
       boost part) judge it.
   * - 22
     - The CI budget left out the pattern bench's length: three corners of
       64 cycles on two cores came to 50 to 57 minutes with the CI of the
       array's landing.
     - medium
     - The plan states the clock and the pattern's length, the bench
       cell's cost is cut and measured before the block lands, and the
       held boost at tt_lowc runs on a short bench of 16 writes.
     - Bench cell costs 0.42 to 0.49 of its former time a sample, with
       every figure unchanged within its resolution, and the whole CI on
       two cores took 16.3 minutes against 23.2 (README, CI wall times and
       Cost of bench cell). Each later landing records its CI time.

Parts of the row periphery
--------------------------

The row periphery is at its design stage: its circuit, schematic and bench
exist, and it is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - What could go wrong
     - Covered by
   * - Device table and schematic of ``row_io``
     - A deselected row that drives or kicks its wordline, a pull-up still
       on when the kick starts, a replica wordline that rises before the
       latest wordline.
     - Bench ``rows`` on the stand-in (the extracted array16x16 with
       row_io's schematic beside it) in ``tests/test_rows.py``: the
       deselected rise and the replica's lag at tt. The rows of
       ``signoff/rows.toml`` judge them on ``array_rows`` once it is drawn,
       and the boost bench of the write boost part judges the kick.
   * - Bench rows
     - A crossing on the wrong edge or level, the slowest rise or least lag
       picked wrongly, a wordline that never rises counted as a figure.
     - ``tests/test_rows.py``: crossings on written waveforms, unequal rises
       and lags in both orders, a wordline that never reaches 90 %, a
       missing or garbled waveform, cases just past each own limit, the
       ports and inner nets it refuses, and the driver's rise against the
       pull-up's current into the wordline's capacitance.

Review of the row periphery
---------------------------

The row periphery's circuit, before it is drawn, was given to one reviewer
with the plan, the issue and the device table with its netlist. The
reviewer ran its own decks on the extracted array16x16 with row_io's
schematic netlist beside it, RWL's route taken as 45 ohm and 5 fF, every
storage node set by ``.nodeset``. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's MIM model grows each side of the capacitor by 0.15 um
       (0.245 um at high capacitance), so 1.75 x 1.0 um was 4.37, 5.54 and
       3.39 fF at nominal, high and low capacitance, and a write at ss with
       high capacitance peaked at 99.4 mV in the window and 105.1 mV over
       the whole write.
     - high
     - A capacitor of 1.5 x 1.0 um. The reviewer's deck on the new netlist
       gave 78.7 mV at tt, 64.5 mV at tt_lowc (63.4 mV held, against a need
       of 47 mV), 89.3 mV at ss with high capacitance (90.4 mV over the
       whole write) and 59.3 mV at ff.
     - The reviewer's deck, rerun (not a bench of the sign-off). The boost
       bench's peak and held rows at tt, ss, ff and tt_lowc (write boost
       part), in ``signoff/pending``.
   * - 2
     - The kick chain was slow at ss: KICK to the kick node at 90 % took
       106.5 ns, because single inverters drove 32 gates each and the kick
       node rose through two single pfets in series.
     - medium
     - The buffers of ``kickb``, ``kickdb`` and ``kickdd`` are four fingers
       wide and the kick node's pfets two. The kick node reaches 90 % 50.8,
       9.2 and 4.3 ns after KICK at ss, tt and ff, and the pull-up's gate
       is above 598 mV when the kick node passes 10 % at every corner.
     - The reviewer's deck, rerun. The kick's timing and the boost bench
       (write boost part).
   * - 3
     - The end of a write released in the wrong order: with KICK falling
       first the pull-up turned on before the kick node fell, and the
       wordline dipped 27 mV below VDD at tt and 47 mV at ss; with WLEN
       falling first, the rising select coupled the floating wordline to
       105 mV above VDD at ss.
     - medium
     - The pull-up's gate is a NAND of the select, ``kickb`` and
       ``kickdd``, which turns the pull-up on two inverter delays after the
       kick node falls. The dip at tt is now 1.6 mV, and at ss the whole
       write stays under 90.4 mV. At ff the boost has drained to 0.7 mV by
       the window's end, so the kick node's fall takes the wordline 49 mV
       below VDD until the pull-up turns on, after the cell is written.
       KICK must fall before WLEN by more than the kick chain's delay.
     - The reviewer's deck, rerun. The boost bench measures the boost over
       the whole write (write boost part); the control part holds the order
       of KICK and WLEN.
   * - 4
     - The replica wordline's lag was uneven: +2.75, +89.4 and +0.89 ns at
       tt, ss and ff with a pull-up of 0.42/0.6 um, so reads at ss lose
       90 ns while ff keeps little margin.
     - medium
     - One finger of 0.42/0.55 um with four nfet gates on RWL: +0.28,
       +29.8 and +0.34 ns at tt, ss and ff on the stand-in, whose RWL has
       no route, the earliest case.
     - Bench ``rows`` on the stand-in in ``tests/test_rows.py`` (tt) and
       the row ``replica_wordline_lag`` of ``signoff/rows.toml`` on
       ``array_rows`` with its drawn route, once drawn.
   * - 5
     - A bench of this array that leaves the cells' states to the operating
       point finds 64 to 384 storage nodes at about 0.357 V, and two decks
       that differ only in their stop time gave the wordline's rise 17 ns
       apart at ss.
     - medium
     - Bench ``rows`` starts every storage node by ``.ic``. It does not
       check that the cells keep their data during the run; that stays a
       listed miss.
     - ``tests/test_rows.py`` holds the ``.ic`` of every cell in the deck.
   * - 6
     - With KICK still high when the next WLEN rises, the new row's pull-up
       never turns on and its wordline floats at 79 mV.
     - low
     - A requirement on the control: KICK is low before WLEN rises.
     - The control part's bench, in ``signoff/pending``.
   * - 7
     - Nothing times KICK in a write: RWL runs in reads only, and the kick
       needs the wordline at VDD, 243 ns after WLEN at ss.
     - low
     - The kick's timing from a replica of the wordline's rise, drawn in
       row_io by the write boost part.
     - The boost bench's ``wordline_ready`` row (write boost part).
   * - 8
     - At ff the held boost is the tail of a decay with a time constant of
       about 22 ns, 0.92 mV after 100 ns, which meets its limit of 0 only
       barely.
     - low
     - None yet; the pull-up's size is the lever, and the boost bench
       judges it.
     - The row ``boost_held_ff`` (write boost and block parts), in
       ``signoff/pending``.

The reviewer found the selection sound (deselected wordlines rose at most
8.5, 1.7 and 12.8 mV at tt, ss and ff over reads of all 16 rows, and stayed
within -0.17 and +2.1 mV during a kick), the pull-up off before every kick,
no leakage path from other rows onto a boosted wordline, and the decoder's
delay reasonable at 0.6 V. It did not have an extracted row_io, ran no
mismatch samples, and drove its inputs with ideal 0.5 ns ramps.
