* one cell of column 7 with the array's ports, for the netlist checks
.subckt array16x16 WL0 RWL BL7 BLB7 RBL RBLB VDD VSS
Cw0 BL7 BLB7 2.97f
Cw1 BL7 VSS 3.2f
Cw2 RBL VSS 16.5f
Cw3 q0_7 qb0_7 0.4f
Rq q0_7 VSS 1k
Rqb qb0_7 VDD 1k
.ends array16x16
