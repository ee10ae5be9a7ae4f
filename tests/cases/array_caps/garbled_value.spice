* a capacitor of BL7 with a value that is no number
.subckt array16x16 WL0 RWL BL7 BLB7 RBL RBLB VDD VSS
Cw0 BL7 BLB7 2.97x
Cw1 BL7 VSS 3.2f
Cw2 RBL VSS 16.5f
Cw3 q0_7 qb0_7 0.4f
.ends array16x16
