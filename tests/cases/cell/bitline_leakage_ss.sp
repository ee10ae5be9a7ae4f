* bitline leakage of one unaccessed bitcell at ss -40 C, three gmin values
.include header.spice
.include bitcell.spice
.options gmin=1e-15

* unaccessed cell on precharged bitlines
vsupply vdd 0 0.6
vwl wl 0 0
vbl bl 0 0.6
vblb blb 0 0.6
xcell bl blb wl vdd 0 vdd 0 q qb bitcell

* hold 0 on the BL side
.nodeset v(q)=0 v(qb)=0.6

.control
set num_threads=1
op
let bitline_leak_at_gmin_1e15 = -i(vbl)
print v(q) v(qb) bitline_leak_at_gmin_1e15
option gmin=1e-18
op
let bitline_leak_at_gmin_1e18 = -i(vbl)
print v(q) v(qb) bitline_leak_at_gmin_1e18
option gmin=1e-21
op
let bitline_leak_at_gmin_1e21 = -i(vbl)
print v(q) v(qb) bitline_leak_at_gmin_1e21
echo leakage measured
.endc
.end
