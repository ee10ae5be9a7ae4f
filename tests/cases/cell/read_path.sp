* bitcell read path, access and pull-down devices alone in series
.include header.spice
.include read_path_devices.spice
.options gmin=1e-18

* precharged bitline, wordline and QB at VDD
vbl bl 0 0.6
vwl wl 0 0.6
vqb qb 0 0.6
xpg bl wl q 0 access
xpd q qb 0 0 pulldown

.control
set num_threads=1
op
let read_path_current = -i(vbl)
print v(q) read_path_current
echo read path measured
.endc
.end
