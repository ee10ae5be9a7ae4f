# Sign-off run of 2026-12-24

Written by `signoff run signoff/sram16x16.toml` (signoff 1.6c) on 2026-12-24, on the design of commit 43904fb, copied from its spec/table.md. Bench cell ran on the extracted bitcell with seeds 1 to 40 at each corner.

Verdict: SIGNOFF OPEN sram16x16 (not signed off): 3 passed; open: drc, lvs, spec, goals; not applicable: rebuilt, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 158.4 | mV | tt, mean of 40 samples | 158.4 | 158.4 | met |
| spread of read SNM | no limit | 8.1969 | mV | tt, sigma of 40 samples | 8.1969 | 8.1969 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 188.38 | mV | tt, mean of 40 samples | 188.38 | 188.38 | met |
| spread of hold SNM | no limit | 11.907 | mV | tt, sigma of 40 samples | 11.907 | 11.907 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 148.19 | mV | ss, mean of 40 samples | 148.19 | 148.19 | met |
| spread of read SNM | no limit | 9.0706 | mV | ss, sigma of 40 samples | 9.0706 | 9.0706 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 236.84 | mV | ss, mean of 40 samples | 236.84 | 236.84 | met |
| spread of hold SNM | no limit | 10.879 | mV | ss, sigma of 40 samples | 10.879 | 10.879 | measured (stretch) |
| read SNM from butterfly curves, WL and both bitlines at VDD | at least 0 | 125 | mV | ff, mean of 40 samples | 125 | 125 | met |
| spread of read SNM | no limit | 9.1264 | mV | ff, sigma of 40 samples | 9.1264 | 9.1264 | measured (stretch) |
| hold SNM from butterfly curves, WL and BL low, BLB high | at least 50 | 140.68 | mV | ff, mean of 40 samples | 140.68 | 140.68 | met |
| spread of hold SNM | no limit | 11.251 | mV | ff, sigma of 40 samples | 11.251 | 11.251 | measured (stretch) |



Goals and figures of the same run, from its report:

| Figure | Value |
|---|---|
| area_ratio | 1.1203 |
| bitcell.area_um2 | 4.9164 |
| bitcell.wiring_fF | 3.4684 |
| bitcell_minl.area_um2 | 4.3884 |
| bitcell_minl.wiring_fF | 3.3364 |
| bitcell_ratio.area_um2 | 4.6 |
| bitcell_ratio.wiring_fF | 3.3184 |
| hold_snm_4sigma_ff | 95.676 |
| hold_snm_4sigma_ss | 193.33 |
| hold_snm_4sigma_tt | 140.75 |
| read_snm_4sigma_ff | 88.495 |
| read_snm_4sigma_ss | 111.9 |
| read_snm_4sigma_tt | 125.61 |
| tapstrap.area_um2 | 2.5064 |
| tapstrap.wiring_fF | 1.026 |
| tapstrap_minl.area_um2 | 2.4804 |
| tapstrap_minl.wiring_fF | 1.0244 |
| tapstrap_ratio.area_um2 | 2.6 |
| tapstrap_ratio.wiring_fF | 1.0338 |

Rows not measured in this run are listed in signoff/pending.
