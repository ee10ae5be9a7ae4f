* bitcell read N-curve, a source straight on Q
.include header.spice
.include bitcell.spice
.options gmin=1e-18

* read condition
vsupply vdd 0 0.6
vwl wl 0 0.6
vbl bl 0 0.6
vblb blb 0 0.6
xcell bl blb wl vdd 0 vdd 0 q qb bitcell
vq q 0 0

.control
set num_threads=1
set wr_singlescale
dc vq -0.05 0.65 1m
let into_q = -i(vq)
wrdata read_ncurve.txt into_q
echo read N-curve written
.endc
.end
