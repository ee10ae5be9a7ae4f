* bitline pair of 16 bitcells, one read and 15 unaccessed holding the opposite data
.include header.spice
.include bitcell.spice
.options gmin=1e-18

vsupply vdd 0 0.6
vbl bl 0 0.6
vblb blb 0 0.6
vwl_read wl_read 0 0.6
vwl_off wl_off 0 0

* cell 0 is read and holds 0 on BL
xcell0 bl blb wl_read vdd 0 vdd 0 q0 qb0 bitcell
.nodeset v(q0)=0 v(qb0)=0.6

* cells 1 to 15 hold 0 on BLB
xcell1 bl blb wl_off vdd 0 vdd 0 q1 qb1 bitcell
xcell2 bl blb wl_off vdd 0 vdd 0 q2 qb2 bitcell
xcell3 bl blb wl_off vdd 0 vdd 0 q3 qb3 bitcell
xcell4 bl blb wl_off vdd 0 vdd 0 q4 qb4 bitcell
xcell5 bl blb wl_off vdd 0 vdd 0 q5 qb5 bitcell
xcell6 bl blb wl_off vdd 0 vdd 0 q6 qb6 bitcell
xcell7 bl blb wl_off vdd 0 vdd 0 q7 qb7 bitcell
xcell8 bl blb wl_off vdd 0 vdd 0 q8 qb8 bitcell
xcell9 bl blb wl_off vdd 0 vdd 0 q9 qb9 bitcell
xcell10 bl blb wl_off vdd 0 vdd 0 q10 qb10 bitcell
xcell11 bl blb wl_off vdd 0 vdd 0 q11 qb11 bitcell
xcell12 bl blb wl_off vdd 0 vdd 0 q12 qb12 bitcell
xcell13 bl blb wl_off vdd 0 vdd 0 q13 qb13 bitcell
xcell14 bl blb wl_off vdd 0 vdd 0 q14 qb14 bitcell
xcell15 bl blb wl_off vdd 0 vdd 0 q15 qb15 bitcell
.nodeset v(q1)=0.6 v(qb1)=0 v(q2)=0.6 v(qb2)=0 v(q3)=0.6 v(qb3)=0 v(q4)=0.6 v(qb4)=0
.nodeset v(q5)=0.6 v(qb5)=0 v(q6)=0.6 v(qb6)=0 v(q7)=0.6 v(qb7)=0 v(q8)=0.6 v(qb8)=0
.nodeset v(q9)=0.6 v(qb9)=0 v(q10)=0.6 v(qb10)=0 v(q11)=0.6 v(qb11)=0 v(q12)=0.6 v(qb12)=0
.nodeset v(q13)=0.6 v(qb13)=0 v(q14)=0.6 v(qb14)=0 v(q15)=0.6 v(qb15)=0

.control
set num_threads=1
op
let column_read = -i(vbl)
let column_leak = -i(vblb)
print v(q0) v(qb0) v(q15) v(qb15) column_read column_leak
echo column measured
.endc
.end
