# Sign-off run of 2026-12-25

Written by `doc/runs/keep_run.py` from the run of `signoff run signoff/sram16x16.toml` (signoff 1.6c) on 2026-12-25, on the design of commit a2fc97d. The rows are copied from the run's spec/table.md, the goals and figures from its report.json. Bench cell ran on the extracted cells with seeds 1 to 40 at each corner.

Verdict: OPEN. Checks: lock pass, drc open, lvs open, pex pass, lef pass, spec open, rebuilt n/a, goals open, faults open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 154.14 | mV | tt, mean of 40 samples | 154.14 | 154.14 | met |
| spread of read SNM | no limit | 9.2774 | mV | tt, sigma of 40 samples | 9.2774 | 9.2774 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 169.72 | mV | tt, mean of 40 samples | 169.72 | 169.72 | met |
| spread of hold SNM | no limit | 12.216 | mV | tt, sigma of 40 samples | 12.216 | 12.216 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -21.075 | mV | tt, mean of 40 samples | -21.075 | -21.075 | met |
| spread of the least write boost | no limit | 17.083 | mV | tt, sigma of 40 samples | 17.083 | 17.083 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -6.4897 | log10 A | tt, mean of 40 samples | -6.4897 | -6.4897 | measured (stretch) |
| spread of log10 read current | no limit | 0.10637 | log10 A | tt, sigma of 40 samples | 0.10637 | 0.10637 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -12.667 | log10 A | tt, mean of 40 samples | -12.667 | -12.667 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.19269 | log10 A | tt, sigma of 40 samples | 0.19269 | 0.19269 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 156.44 | mV | ss, mean of 40 samples | 156.44 | 156.44 | met |
| spread of read SNM | no limit | 12.101 | mV | ss, sigma of 40 samples | 12.101 | 12.101 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 219.44 | mV | ss, mean of 40 samples | 219.44 | 219.44 | met |
| spread of hold SNM | no limit | 11.762 | mV | ss, sigma of 40 samples | 11.762 | 11.762 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -7.55 | mV | ss, mean of 40 samples | -7.55 | -7.55 | met |
| spread of the least write boost | no limit | 17.562 | mV | ss, sigma of 40 samples | 17.562 | 17.562 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -7.6033 | log10 A | ss, mean of 40 samples | -7.6033 | -7.6033 | measured (stretch) |
| spread of log10 read current | no limit | 0.16929 | log10 A | ss, sigma of 40 samples | 0.16929 | 0.16929 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -16.067 | log10 A | ss, mean of 40 samples | -16.067 | -16.067 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.25366 | log10 A | ss, sigma of 40 samples | 0.25366 | 0.25366 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 115.54 | mV | ff, mean of 40 samples | 115.54 | 115.54 | met |
| spread of read SNM | no limit | 10.194 | mV | ff, sigma of 40 samples | 10.194 | 10.194 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 125.61 | mV | ff, mean of 40 samples | 125.61 | 125.61 | met |
| spread of hold SNM | no limit | 11.969 | mV | ff, sigma of 40 samples | 11.969 | 11.969 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -68.45 | mV | ff, mean of 40 samples | -68.45 | -68.45 | met |
| spread of the least write boost | no limit | 16.427 | mV | ff, sigma of 40 samples | 16.427 | 16.427 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -5.8128 | log10 A | ff, mean of 40 samples | -5.8128 | -5.8128 | measured (stretch) |
| spread of log10 read current | no limit | 0.064877 | log10 A | ff, sigma of 40 samples | 0.064877 | 0.064877 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -9.9931 | log10 A | ff, mean of 40 samples | -9.9931 | -9.9931 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.13007 | log10 A | ff, sigma of 40 samples | 0.13007 | 0.13007 | measured (stretch) |
| read current over the leakage of 15 unaccessed cells of the same sample | at least 10 | 473.35 | ratio | ff sample 16 | 473.35 | 5.635e+07 | met |
| largest distance between each butterfly SNM and the same SNM found from N-curves with series noise | at most 3 | 0.75505 | mV | ss sample 13 | 0.078244 | 0.75505 | met |
| static power of one cell in hold, mean of both data states | no limit | 125.05 | pW | tt, mean of 40 samples | 0.005348 | 70136 | measured (stretch) |
| bits read back wrong in the write-and-read pattern test of the whole array | at most 0 |  | bits |  |  |  | not measured |
| bits compared in the pattern test | at least 512 |  | bits |  |  |  | not measured |
| largest wordline rise above VDD during writes | at most 100 |  | mV |  |  |  | not measured |
| largest wordline rise above VDD during writes | at most 100 |  | mV |  |  |  | not measured |
| largest wordline rise above VDD during writes | at most 100 |  | mV |  |  |  | not measured |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 93.6 | mV | sf_cold, mean of 40 samples | 93.6 | 93.6 | met |
| spread of read SNM | no limit | 12.279 | mV | sf_cold, sigma of 40 samples | 12.279 | 12.279 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 221.34 | mV | sf_cold, mean of 40 samples | 221.34 | 221.34 | met |
| spread of hold SNM | no limit | 10.463 | mV | sf_cold, sigma of 40 samples | 10.463 | 10.463 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -155.55 | mV | sf_cold, mean of 40 samples | -155.55 | -155.55 | met |
| spread of the least write boost | no limit | 17.566 | mV | sf_cold, sigma of 40 samples | 17.566 | 17.566 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -6.1495 | log10 A | sf_cold, mean of 40 samples | -6.1495 | -6.1495 | measured (stretch) |
| spread of log10 read current | no limit | 0.10589 | log10 A | sf_cold, sigma of 40 samples | 0.10589 | 0.10589 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -13.867 | log10 A | sf_cold, mean of 40 samples | -13.867 | -13.867 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.24857 | log10 A | sf_cold, sigma of 40 samples | 0.24857 | 0.24857 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 109.37 | mV | sf_hot, mean of 40 samples | 109.37 | 109.37 | met |
| spread of read SNM | no limit | 11.535 | mV | sf_hot, sigma of 40 samples | 11.535 | 11.535 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 220.88 | mV | sf_hot, mean of 40 samples | 220.88 | 220.88 | met |
| spread of hold SNM | no limit | 6.6776 | mV | sf_hot, sigma of 40 samples | 6.6776 | 6.6776 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -144.43 | mV | sf_hot, mean of 40 samples | -144.43 | -144.43 | met |
| spread of the least write boost | no limit | 17.817 | mV | sf_hot, sigma of 40 samples | 17.817 | 17.817 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -5.6943 | log10 A | sf_hot, mean of 40 samples | -5.6943 | -5.6943 | measured (stretch) |
| spread of log10 read current | no limit | 0.053385 | log10 A | sf_hot, sigma of 40 samples | 0.053385 | 0.053385 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -9.7769 | log10 A | sf_hot, mean of 40 samples | -9.7769 | -9.7769 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.13702 | log10 A | sf_hot, sigma of 40 samples | 0.13702 | 0.13702 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 63.874 | mV | fs_cold, mean of 40 samples | 63.874 | 63.874 | met |
| spread of read SNM | no limit | 12.493 | mV | fs_cold, sigma of 40 samples | 12.493 | 12.493 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 63.874 | mV | fs_cold, mean of 40 samples | 63.874 | 63.874 | met |
| spread of hold SNM | no limit | 12.493 | mV | fs_cold, sigma of 40 samples | 12.493 | 12.493 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | 101.53 | mV | fs_cold, mean of 40 samples | 101.53 | 101.53 | missed |
| spread of the least write boost | no limit | 16.814 | mV | fs_cold, sigma of 40 samples | 16.814 | 16.814 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -8.0549 | log10 A | fs_cold, mean of 40 samples | -8.0549 | -8.0549 | measured (stretch) |
| spread of log10 read current | no limit | 0.2051 | log10 A | fs_cold, sigma of 40 samples | 0.2051 | 0.2051 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -16.466 | log10 A | fs_cold, mean of 40 samples | -16.466 | -16.466 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.24403 | log10 A | fs_cold, sigma of 40 samples | 0.24403 | 0.24403 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 28.874 | mV | fs_hot, mean of 40 samples | 28.874 | 28.874 | met |
| spread of read SNM | no limit | 12.17 | mV | fs_hot, sigma of 40 samples | 12.17 | 12.17 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 28.889 | mV | fs_hot, mean of 40 samples | 28.889 | 28.889 | missed |
| spread of hold SNM | no limit | 12.178 | mV | fs_hot, sigma of 40 samples | 12.178 | 12.178 | measured (stretch) |
| least wordline rise above VDD at which the cell is written | at most 100 | -13.75 | mV | fs_hot, mean of 40 samples | -13.75 | -13.75 | met |
| spread of the least write boost | no limit | 22.683 | mV | fs_hot, sigma of 40 samples | 22.683 | 22.683 | measured (stretch) |
| read current of the accessed cell as log10 of amperes | no limit | -7.2189 | log10 A | fs_hot, mean of 40 samples | -7.2189 | -7.2189 | measured (stretch) |
| spread of log10 read current | no limit | 0.4831 | log10 A | fs_hot, sigma of 40 samples | 0.4831 | 0.4831 | measured (stretch) |
| bitline leakage of one unaccessed cell holding the opposite data, as log10 of amperes | no limit | -11.039 | log10 A | fs_hot, mean of 40 samples | -11.039 | -11.039 | measured (stretch) |
| spread of log10 bitline leakage | no limit | 0.039114 | log10 A | fs_hot, sigma of 40 samples | 0.039114 | 0.039114 | measured (stretch) |
| read current over the leakage of 15 unaccessed cells of the same sample | at least 10 | 14.809 | ratio | fs_hot sample 23 | 14.809 | 5.2047e+07 | met |
| largest distance between each butterfly SNM and the same SNM found from N-curves with series noise | at most 3 | 0.55753 | mV | fs_cold sample 18 | 0.11284 | 0.55753 | met |
| gate voltage of A less that of B at 460 nA each, drains at VDD/2 | no limit | 0.58028 | mV | tt, mean of 40 samples | 0.58028 | 0.58028 | measured (stretch) |
| spread of the pair's offset | no limit | 3.7345 | mV | tt, sigma of 40 samples | 3.7345 | 3.7345 | measured (stretch) |
| gate voltage of A less that of B at 460 nA each, drains at VDD/2 | no limit | 0.58055 | mV | ss, mean of 40 samples | 0.58055 | 0.58055 | measured (stretch) |
| spread of the pair's offset | no limit | 3.7389 | mV | ss, sigma of 40 samples | 3.7389 | 3.7389 | measured (stretch) |
| gate voltage of A less that of B at 460 nA each, drains at VDD/2 | no limit | 0.58203 | mV | ff, mean of 40 samples | 0.58203 | 0.58203 | measured (stretch) |
| spread of the pair's offset | no limit | 3.7434 | mV | ff, sigma of 40 samples | 3.7434 | 3.7434 | measured (stretch) |
| width of the matched pair, guard ring and implant included | at most 3.96 | 3.96 | um | the bounding box of matched_pair | 3.96 | 3.96 | met |
| wiring capacitance of BL7 in the extraction, coupling counted in full | no limit | 9.1482 | fF | tt | 9.1482 | 9.1482 | measured (stretch) |
| wiring capacitance of RBL in the extraction, coupling counted in full | no limit | 40.968 | fF | tt | 40.968 | 40.968 | measured (stretch) |
| capacitance of BL7 with its devices, AC at 10 MHz, precharged standby | no limit | 12.753 | fF | tt | 12.528 | 12.944 | measured (stretch) |
| differential capacitance of BL7 with BLB7 in antiphase (its own to ground and twice the pair's coupling), AC at 10 MHz | no limit | 15.724 | fF | tt | 15.499 | 15.915 | measured (stretch) |
| capacitance of RBL with its devices, AC at 10 MHz, precharged standby | no limit | 66.219 | fF | tt | 64.944 | 67.539 | measured (stretch) |
| capacitance of RBL over the differential capacitance of 4 bitline pairs like BL7 and BLB7 | at least 0.9, at most 1.2 | 1.061 |  | ss | 1.0476 | 1.061 | met |
| read current of row 0 into BL0, all 17 other cells on BL0 holding 0, as log10 of amperes | no limit | -6.3997 | log10 A | tt, mean of 40 samples | -6.3997 | -6.3997 | measured (stretch) |
| spread of the column's log10 read current | no limit | 0.10144 | log10 A | tt, sigma of 40 samples | 0.10144 | 0.10144 | measured (stretch) |
| current into BL0 of the 15 unaccessed core cells and both dummies holding 0 with WL low, as log10 of amperes | no limit | -11.498 | log10 A | tt, mean of 40 samples | -11.498 | -11.498 | measured (stretch) |
| spread of the column's log10 bitline leakage | no limit | 0.065346 | log10 A | tt, sigma of 40 samples | 0.065346 | 0.065346 | measured (stretch) |
| read current of row 0 into BL0, all 17 other cells on BL0 holding 0, as log10 of amperes | no limit | -7.4635 | log10 A | ss, mean of 40 samples | -7.4635 | -7.4635 | measured (stretch) |
| spread of the column's log10 read current | no limit | 0.16079 | log10 A | ss, sigma of 40 samples | 0.16079 | 0.16079 | measured (stretch) |
| current into BL0 of the 15 unaccessed core cells and both dummies holding 0 with WL low, as log10 of amperes | no limit | -14.894 | log10 A | ss, mean of 40 samples | -14.894 | -14.894 | measured (stretch) |
| spread of the column's log10 bitline leakage | no limit | 0.08839 | log10 A | ss, sigma of 40 samples | 0.08839 | 0.08839 | measured (stretch) |
| read current of row 0 into BL0, all 17 other cells on BL0 holding 0, as log10 of amperes | no limit | -5.7562 | log10 A | ff, mean of 40 samples | -5.7562 | -5.7562 | measured (stretch) |
| spread of the column's log10 read current | no limit | 0.062527 | log10 A | ff, sigma of 40 samples | 0.062527 | 0.062527 | measured (stretch) |
| current into BL0 of the 15 unaccessed core cells and both dummies holding 0 with WL low, as log10 of amperes | no limit | -8.8335 | log10 A | ff, mean of 40 samples | -8.8335 | -8.8335 | measured (stretch) |
| spread of the column's log10 bitline leakage | no limit | 0.045548 | log10 A | ff, sigma of 40 samples | 0.045548 | 0.045548 | measured (stretch) |
| wiring capacitance of BL0 in the extracted array_column, coupling counted in full | no limit | 9.1571 | fF | tt | 9.1571 | 9.1571 | measured (stretch) |
| BL0 less BLB0 at which column 0 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | 1.0125 | mV | tt, mean of 40 samples | 1.0125 | 1.0125 | measured (stretch) |
| spread of the sense amplifier offset of column 0 | no limit | 5.2471 | mV | tt, sigma of 40 samples | 5.2471 | 5.2471 | measured (stretch) |
| BL1 less BLB1 at which column 1 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | -1.0375 | mV | tt, mean of 40 samples | -1.0375 | -1.0375 | measured (stretch) |
| spread of the sense amplifier offset of column 1 | no limit | 4.6649 | mV | tt, sigma of 40 samples | 4.6649 | 4.6649 | measured (stretch) |
| BL0 less BLB0 at which column 0 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | 0.975 | mV | ss, mean of 40 samples | 0.975 | 0.975 | measured (stretch) |
| spread of the sense amplifier offset of column 0 | no limit | 5.2305 | mV | ss, sigma of 40 samples | 5.2305 | 5.2305 | measured (stretch) |
| BL1 less BLB1 at which column 1 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | -1.0875 | mV | ss, mean of 40 samples | -1.0875 | -1.0875 | measured (stretch) |
| spread of the sense amplifier offset of column 1 | no limit | 4.6518 | mV | ss, sigma of 40 samples | 4.6518 | 4.6518 | measured (stretch) |
| BL0 less BLB0 at which column 0 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | 0.475 | mV | ff, mean of 40 samples | 0.475 | 0.475 | measured (stretch) |
| spread of the sense amplifier offset of column 0 | no limit | 6.2336 | mV | ff, sigma of 40 samples | 6.2336 | 6.2336 | measured (stretch) |
| BL1 less BLB1 at which column 1 turns from reading 0 to reading 1, bitlines held by ideal sources | no limit | -1.375 | mV | ff, mean of 40 samples | -1.375 | -1.375 | measured (stretch) |
| spread of the sense amplifier offset of column 1 | no limit | 6.3567 | mV | ff, sigma of 40 samples | 6.3567 | 6.3567 | measured (stretch) |
| bits read back wrong in two reads of four columns, Q sampled at the end of SAE high; a Q between 0.1 and 0.9 VDD counts as wrong | at most 0 | 0 | bits | tt | 0 | 0 | met |
| least bitline difference, high side less low side, at the rise of SAE, over four columns and two reads | no limit | 209.63 | mV | tt | 182.54 | 273.64 | measured (stretch) |
| longest time from the rise of SAE to Q settled within 10 % of VDD of what it latched, over four columns and two reads | no limit | 66.642 | ns | tt | 23.892 | 455.64 | measured (stretch) |
| longest time from the rise of WE_EN to the driven bitline below 10 % of VDD, over four columns and two writes | no limit | 5.7046 | ns | tt | 2.3257 | 28.499 | measured (stretch) |
| longest time from the fall of PCH_B after a write to both bitlines of every column within 10 mV of VDD | no limit | 17.152 | ns | tt | 7.7852 | 195.84 | measured (stretch) |
| bits read back wrong when A, D and WE move right after the hold time and settle only at the setup time | at most 0 |  | bits |  |  |  | not measured |
| bits compared in the pass with late inputs, reads and writes mixed | at least 512 |  | bits |  |  |  | not measured |
| hold time of A, D and WE after the rising edge of CLK, as the datasheet states it and the bench uses it | at most 1 |  | ns |  |  |  | not measured |
| setup time of A, D and WE before the rising edge of CLK, as the datasheet states it and the bench uses it | no limit |  | ns |  |  |  | not measured (stretch) |
| words of distinct data in each pass of the pattern test, its low bits XORed with the address | at least 16 |  | words |  |  |  | not measured |
| least wordline rise above VDD over the 100 ns from the kick, over every written wordline and write; the wordline stays high to the end | at least 0 |  | mV |  |  |  | not measured |
| least wordline rise above VDD over the 100 ns from the kick, over every written wordline and write; the wordline stays high to the end | at least 0 |  | mV |  |  |  | not measured |
| least wordline rise above VDD over the 100 ns from the kick, over every written wordline and write; the wordline stays high to the end | at least 0 |  | mV |  |  |  | not measured |
| least wordline rise above VDD over the 100 ns from the kick, at tt with low capacitance, where the kick gives least | at least 0 |  | mV |  |  |  | not measured |
| the datasheet's fixed least clock high time less the read time up to latched data, with the replica cells shifted 4 sigma slow | at least 0 |  | ns |  |  |  | not measured |
| bitline difference at sense enable of the 4 sigma weak cell, fast replica, over the 4 sigma sense offset | at least 1 |  |  |  |  |  | not measured |
| bitline difference at sense enable of the 4 sigma weak cell, fast replica, over the 4 sigma sense offset | at least 1 |  |  |  |  |  | not measured |
| bitline difference at sense enable of the 4 sigma weak cell, fast replica, over the 4 sigma sense offset | at least 1 |  |  |  |  |  | not measured |

Goals and figures of the same run:

| Figure | Value |
|---|---|
| area_ratio | 1.0806 |
| array16x16.area_um2 | 2152.7 |
| array16x16.wiring_fF | 950.45 |
| array_column.area_um2 | 296.6 |
| array_column.wiring_fF | 86.173 |
| bitcell.area_um2 | 4.7421 |
| bitcell.wiring_fF | 3.4335 |
| bitcell_minl.area_um2 | 4.3884 |
| bitcell_minl.wiring_fF | 3.3364 |
| bitcell_ratio.area_um2 | 4.3976 |
| bitcell_ratio.wiring_fF | 3.3317 |
| cells_per_bitline_ff | 251.53 |
| cells_per_bitline_fs_cold | 4.118e+05 |
| cells_per_bitline_fs_hot | 5.3884 |
| cells_per_bitline_sf_cold | 1.9931e+05 |
| cells_per_bitline_sf_hot | 209.38 |
| cells_per_bitline_ss | 5.9136e+05 |
| cells_per_bitline_tt | 9566.3 |
| column_io.area_um2 | 525.53 |
| column_io.wiring_fF | 207.95 |
| column_pair.area_um2 | 2404.9 |
| column_pair.wiring_fF | 746.23 |
| column_read_to_leak_4sigma_ff | 441.61 |
| column_read_to_leak_4sigma_ss | 2.7177e+06 |
| column_read_to_leak_4sigma_tt | 26955 |
| dummy_row.area_um2 | 157.92 |
| dummy_row.wiring_fF | 45.949 |
| hold_snm_4sigma_ff | 77.736 |
| hold_snm_4sigma_fs_cold | 13.902 |
| hold_snm_4sigma_fs_hot | -19.823 |
| hold_snm_4sigma_sf_cold | 179.49 |
| hold_snm_4sigma_sf_hot | 194.17 |
| hold_snm_4sigma_ss | 172.39 |
| hold_snm_4sigma_tt | 120.85 |
| matched_pair.area_um2 | 46.292 |
| matched_pair.wiring_fF | 10.637 |
| pair_offset_4sigma_ff | 15.556 |
| pair_offset_4sigma_ss | 15.536 |
| pair_offset_4sigma_tt | 15.518 |
| pair_sigma_over_pelgrom_tt | 0.8693 |
| read_snm_4sigma_ff | 74.767 |
| read_snm_4sigma_fs_cold | 13.903 |
| read_snm_4sigma_fs_hot | -19.804 |
| read_snm_4sigma_sf_cold | 44.484 |
| read_snm_4sigma_sf_hot | 63.232 |
| read_snm_4sigma_ss | 108.03 |
| read_snm_4sigma_tt | 117.03 |
| read_to_leak_4sigma_ff | 167.69 |
| read_to_leak_4sigma_fs_cold | 2.7454e+05 |
| read_to_leak_4sigma_fs_hot | 3.5923 |
| read_to_leak_4sigma_sf_cold | 1.3287e+05 |
| read_to_leak_4sigma_sf_hot | 139.59 |
| read_to_leak_4sigma_ss | 3.9424e+05 |
| read_to_leak_4sigma_tt | 6377.6 |
| sense_odd_sigma_over_pair_tt | 1.2491 |
| sense_offset_4sigma_ff | 25.41 |
| sense_offset_4sigma_ss | 21.897 |
| sense_offset_4sigma_tt | 22.001 |
| sense_offset_odd_4sigma_ff | 26.802 |
| sense_offset_odd_4sigma_ss | 19.695 |
| sense_offset_odd_4sigma_tt | 19.697 |
| sense_sigma_over_pair_tt | 1.405 |
| spec.array_bl_cap | 12.753 |
| spec.array_bl_diff_cap | 15.724 |
| spec.array_bl_wiring | 9.1482 |
| spec.array_rbl_cap | 66.219 |
| spec.array_rbl_wiring | 40.968 |
| spec.column_bl_wiring | 9.1571 |
| spec.column_errors | 0 |
| spec.column_precharge_time | 17.152 |
| spec.column_read_diff | 209.63 |
| spec.column_read_time | 66.642 |
| spec.column_write_time | 5.7046 |
| spec.hold_snm_mean_ff | 125.61 |
| spec.hold_snm_mean_fs_cold | 63.874 |
| spec.hold_snm_mean_fs_hot | 28.889 |
| spec.hold_snm_mean_sf_cold | 221.34 |
| spec.hold_snm_mean_sf_hot | 220.88 |
| spec.hold_snm_mean_ss | 219.44 |
| spec.hold_snm_mean_tt | 169.72 |
| spec.hold_snm_sigma_ff | 11.969 |
| spec.hold_snm_sigma_fs_cold | 12.493 |
| spec.hold_snm_sigma_fs_hot | 12.178 |
| spec.hold_snm_sigma_sf_cold | 10.463 |
| spec.hold_snm_sigma_sf_hot | 6.6776 |
| spec.hold_snm_sigma_ss | 11.762 |
| spec.hold_snm_sigma_tt | 12.216 |
| spec.ileak_col_log_mean_ff | -8.8335 |
| spec.ileak_col_log_mean_ss | -14.894 |
| spec.ileak_col_log_mean_tt | -11.498 |
| spec.ileak_col_log_sigma_ff | 0.045548 |
| spec.ileak_col_log_sigma_ss | 0.08839 |
| spec.ileak_col_log_sigma_tt | 0.065346 |
| spec.ileak_log_mean_ff | -9.9931 |
| spec.ileak_log_mean_fs_cold | -16.466 |
| spec.ileak_log_mean_fs_hot | -11.039 |
| spec.ileak_log_mean_sf_cold | -13.867 |
| spec.ileak_log_mean_sf_hot | -9.7769 |
| spec.ileak_log_mean_ss | -16.067 |
| spec.ileak_log_mean_tt | -12.667 |
| spec.ileak_log_sigma_ff | 0.13007 |
| spec.ileak_log_sigma_fs_cold | 0.24403 |
| spec.ileak_log_sigma_fs_hot | 0.039114 |
| spec.ileak_log_sigma_sf_cold | 0.24857 |
| spec.ileak_log_sigma_sf_hot | 0.13702 |
| spec.ileak_log_sigma_ss | 0.25366 |
| spec.ileak_log_sigma_tt | 0.19269 |
| spec.iread_col_log_mean_ff | -5.7562 |
| spec.iread_col_log_mean_ss | -7.4635 |
| spec.iread_col_log_mean_tt | -6.3997 |
| spec.iread_col_log_sigma_ff | 0.062527 |
| spec.iread_col_log_sigma_ss | 0.16079 |
| spec.iread_col_log_sigma_tt | 0.10144 |
| spec.iread_log_mean_ff | -5.8128 |
| spec.iread_log_mean_fs_cold | -8.0549 |
| spec.iread_log_mean_fs_hot | -7.2189 |
| spec.iread_log_mean_sf_cold | -6.1495 |
| spec.iread_log_mean_sf_hot | -5.6943 |
| spec.iread_log_mean_ss | -7.6033 |
| spec.iread_log_mean_tt | -6.4897 |
| spec.iread_log_sigma_ff | 0.064877 |
| spec.iread_log_sigma_fs_cold | 0.2051 |
| spec.iread_log_sigma_fs_hot | 0.4831 |
| spec.iread_log_sigma_sf_cold | 0.10589 |
| spec.iread_log_sigma_sf_hot | 0.053385 |
| spec.iread_log_sigma_ss | 0.16929 |
| spec.iread_log_sigma_tt | 0.10637 |
| spec.pair_offset_mean_ff | 0.58203 |
| spec.pair_offset_mean_ss | 0.58055 |
| spec.pair_offset_mean_tt | 0.58028 |
| spec.pair_offset_sigma_ff | 3.7434 |
| spec.pair_offset_sigma_ss | 3.7389 |
| spec.pair_offset_sigma_tt | 3.7345 |
| spec.pair_width | 3.96 |
| spec.read_snm_mean_ff | 115.54 |
| spec.read_snm_mean_fs_cold | 63.874 |
| spec.read_snm_mean_fs_hot | 28.874 |
| spec.read_snm_mean_sf_cold | 93.6 |
| spec.read_snm_mean_sf_hot | 109.37 |
| spec.read_snm_mean_ss | 156.44 |
| spec.read_snm_mean_tt | 154.14 |
| spec.read_snm_sigma_ff | 10.194 |
| spec.read_snm_sigma_fs_cold | 12.493 |
| spec.read_snm_sigma_fs_hot | 12.17 |
| spec.read_snm_sigma_sf_cold | 12.279 |
| spec.read_snm_sigma_sf_hot | 11.535 |
| spec.read_snm_sigma_ss | 12.101 |
| spec.read_snm_sigma_tt | 9.2774 |
| spec.read_to_leak | 473.35 |
| spec.read_to_leak_skewed | 14.809 |
| spec.replica_load | 1.061 |
| spec.sense_offset_mean_ff | 0.475 |
| spec.sense_offset_mean_ss | 0.975 |
| spec.sense_offset_mean_tt | 1.0125 |
| spec.sense_offset_odd_mean_ff | -1.375 |
| spec.sense_offset_odd_mean_ss | -1.0875 |
| spec.sense_offset_odd_mean_tt | -1.0375 |
| spec.sense_offset_odd_sigma_ff | 6.3567 |
| spec.sense_offset_odd_sigma_ss | 4.6518 |
| spec.sense_offset_odd_sigma_tt | 4.6649 |
| spec.sense_offset_sigma_ff | 6.2336 |
| spec.sense_offset_sigma_ss | 5.2305 |
| spec.sense_offset_sigma_tt | 5.2471 |
| spec.snm_check | 0.75505 |
| spec.snm_check_skewed | 0.55753 |
| spec.static_power | 125.05 |
| spec.write_boost_mean_ff | -68.45 |
| spec.write_boost_mean_fs_cold | 101.53 |
| spec.write_boost_mean_fs_hot | -13.75 |
| spec.write_boost_mean_sf_cold | -155.55 |
| spec.write_boost_mean_sf_hot | -144.43 |
| spec.write_boost_mean_ss | -7.55 |
| spec.write_boost_mean_tt | -21.075 |
| spec.write_boost_sigma_ff | 16.427 |
| spec.write_boost_sigma_fs_cold | 16.814 |
| spec.write_boost_sigma_fs_hot | 22.683 |
| spec.write_boost_sigma_sf_cold | 17.566 |
| spec.write_boost_sigma_sf_hot | 17.817 |
| spec.write_boost_sigma_ss | 17.562 |
| spec.write_boost_sigma_tt | 17.083 |
| tapstrap.area_um2 | 2.4908 |
| tapstrap.wiring_fF | 1.025 |
| tapstrap_minl.area_um2 | 2.4804 |
| tapstrap_minl.wiring_fF | 1.0244 |
| tapstrap_ratio.area_um2 | 2.4856 |
| tapstrap_ratio.wiring_fF | 1.0247 |
| tile_minl.area_um2 | 132.22 |
| tile_minl.wiring_fF | 69.073 |
| tile_ratio.area_um2 | 132.47 |
| tile_ratio.wiring_fF | 68.963 |
| write_boost_4sigma_ff | -2.7423 |
| write_boost_4sigma_fs_cold | 168.78 |
| write_boost_4sigma_fs_hot | 76.98 |
| write_boost_4sigma_sf_cold | -85.286 |
| write_boost_4sigma_sf_hot | -73.159 |
| write_boost_4sigma_ss | 62.696 |
| write_boost_4sigma_tt | 47.255 |
