* the array's ports, with QB of its one cell left out
.subckt array16x16 WL0 RWL BL7 BLB7 RBL RBLB VDD VSS
Cw0 BL7 BLB7 2.97f
Cw1 BL7 VSS 3.2f
Cw2 RBL VSS 16.5f
Cw3 q0_7 VSS 0.4f
.ends array16x16
