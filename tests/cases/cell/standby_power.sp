* bitcell supply currents in standby, both data states
.include header.spice
.include bitcell.spice
.options gmin=1e-18

* WL low, both bitlines precharged, one cell in each data state
vsupply_low vdd_low 0 0.6
vbl_low bl_low 0 0.6
vblb_low blb_low 0 0.6
xlow bl_low blb_low 0 vdd_low 0 vdd_low 0 q_low qb_low bitcell
.nodeset v(q_low)=0 v(qb_low)=0.6

vsupply_high vdd_high 0 0.6
vbl_high bl_high 0 0.6
vblb_high blb_high 0 0.6
xhigh bl_high blb_high 0 vdd_high 0 vdd_high 0 q_high qb_high bitcell
.nodeset v(q_high)=0.6 v(qb_high)=0

.control
set num_threads=1
op
let supply_low = -i(vsupply_low)
let bl_low = -i(vbl_low)
let blb_low = -i(vblb_low)
let supply_high = -i(vsupply_high)
let bl_high = -i(vbl_high)
let blb_high = -i(vblb_high)
print v(q_low) v(qb_low) v(q_high) v(qb_high)
print supply_low bl_low blb_low supply_high bl_high blb_high
echo standby currents measured
.endc
.end
