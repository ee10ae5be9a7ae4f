# Bench cell before and after the narrowed searches, 2026-12-25

Bench cell of commit 3293e32 (before) and of commit 3ca6c28 (after) ran on
the same 280 samples: seeds 1 to 40 at tt, ss, ff, sf and fs at -40 C and
at 125 C, each with the header and the extracted bitcell netlist that the
sign-off run of the column periphery gave that sample
(`build/signoff/sram16x16/spec/cell`). Both sides ran on four workers of an
idle 8-core AMD EPYC machine, one side after the other, with these commands
from the project's root:

    python3 doc/runs/compare_cell.py run WORKTREE_3293e32 before --jobs 4
    python3 doc/runs/compare_cell.py run WORKTREE_3ca6c28 after --jobs 4
    python3 doc/runs/compare_cell.py compare before after

Every run finished. The comparison holds each figure to its resolution:
figures from no search must be equal as printed, the write needs of each
side within 1 mV, and the N-curve lobes and `snm_gap_mv` within 0.5 mV.

| corner | samples | figures equal as printed | largest difference of a searched figure | full-bracket searches after | bench seconds before | after |
|---|---|---|---|---|---|---|
| tt | 40 | 400 of 400 | snm_gap_mv 0.303, hold N-curve lobe 0 0.446, hold N-curve lobe 1 0.384, read N-curve lobe 0 0.443, read N-curve lobe 1 0.4 | 0 | 156 | 55 |
| ss | 40 | 400 of 400 | snm_gap_mv 0.36, hold N-curve lobe 0 0.475, hold N-curve lobe 1 0.421, read N-curve lobe 0 0.44, read N-curve lobe 1 0.445 | 5 | 183 | 86 |
| ff | 40 | 400 of 400 | snm_gap_mv 0.372, hold N-curve lobe 0 0.456, hold N-curve lobe 1 0.399, read N-curve lobe 0 0.451, read N-curve lobe 1 0.432 | 0 | 122 | 50 |
| sf_cold | 40 | 400 of 400 | snm_gap_mv 0.3, hold N-curve lobe 0 0.435, hold N-curve lobe 1 0.439, read N-curve lobe 0 0.405, read N-curve lobe 1 0.439 | 16 | 188 | 88 |
| sf_hot | 40 | 400 of 400 | snm_gap_mv 0.337, hold N-curve lobe 0 0.444, hold N-curve lobe 1 0.415, read N-curve lobe 0 0.437, read N-curve lobe 1 0.452 | 0 | 135 | 60 |
| fs_cold | 40 | 400 of 400 | snm_gap_mv 0.195, hold N-curve lobe 0 0.429, hold N-curve lobe 1 0.194, read N-curve lobe 0 0.429, read N-curve lobe 1 0.194 | 0 | 136 | 63 |
| fs_hot | 40 | 400 of 400 | snm_gap_mv 0.322, hold N-curve lobe 0 0.442, hold N-curve lobe 1 0.444, read N-curve lobe 0 0.432, read N-curve lobe 1 0.428 | 0 | 117 | 54 |
0 figures apart by more than their resolution

No figure was apart by more than its resolution. The write needs of both
sides were equal in all 280 samples, because a least-integer search gives
the same answer in any bracket that holds it. The bench took 455 s over the
280 samples after, against 1038 s before (1.62 s and 3.71 s a sample).

## Full-bracket searches after

- At ss, the high hold lobe of samples 2, 13, 23, 37 and 40 lay more than
  0.45 mV below its butterfly lobe, so its bracket failed at the bottom and
  the full bracket was searched.
- At sf and -40 C, 15 DC write searches found the cell written at -200 mV,
  the bottom of the full bracket, and once the transient need itself was
  -200 mV. The full search then returns -200 mV, as it did before, so for
  these samples `write_boost_dc_mv` means -200 mV or less.

## Choice of the lobe bracket

The bracket of each noise lobe, 0.45 mV below to 0.05 mV above the
butterfly lobe, was chosen from a run before this change. Samples 1 to 10
at each of the seven corners had their four lobes found again by bisection
to 0.02 mV, in brackets of 3 mV either side of the butterfly lobe, with the
bench's own N-curves at the 2 mV count step. The 280 lobes lay 0.48 mV below
to 0.02 mV above their butterfly lobes, the middle half between 0.02 mV
below and the butterfly lobe itself. That script ran from a scratch folder
and is not kept in the repository. The 280 samples above then missed the
bracket in 5 of 1120 lobes.

## Profile

`python3 doc/runs/compare_cell.py profile WORKTREE out --corners tt ss ff fs_cold --repeat 3`
ran sample 1 at four corners three times on each side, one run at a time
on the idle machine, and took the median of each group under cProfile. The
table is in the README, under "Cost of bench cell".
