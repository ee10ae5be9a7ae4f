* bitcell read butterfly curves, schematic netlist, two instances
.include header.spice
.include bitcell.spice
.options gmin=1e-18

* read condition on both instances
vsupply vdd 0 0.6
vwl wl 0 0.6
vbl bl 0 0.6
vblb blb 0 0.6

* one source drives Q of xforward and QB of xreverse
vsweep sweep 0 0
xforward bl blb wl vdd 0 vdd 0 sweep qb_forward bitcell
xreverse bl blb wl vdd 0 vdd 0 q_reverse sweep bitcell

.control
set num_threads=1
set wr_singlescale
dc vsweep 0 0.6 0.5m
wrdata read_curves.txt v(qb_forward) v(q_reverse)
echo read curves written
.endc
.end
