* bitcell write pulse, one sample at one boost
.include header.spice
.include write_cell.spice
.options gmin=1e-18

* The test writes write_setup.spice: the parameter boost, the BL and BLB
* sources of the side written, and the .ic of the state before the write.
.include write_setup.spice

vsupply vdd 0 0.6
xcell bl blb wl vdd 0 vdd 0 q qb cell_under_test

* WL at VDD plus the boost for 100 ns, edges of 1 ns
vwl wl 0 pwl(0 0 10n 0 11n {0.6 + boost} 111n {0.6 + boost} 112n 0)

.control
set num_threads=1
tran 0.1n 312n 0 1n
let last = length(time) - 1
let q_end = v(q)[last]
let qb_end = v(qb)[last]
print q_end qb_end
echo write pulse done
.endc
.end
