* a capacitor whose value is no number
.subckt pair BL BLB
Cw0 BL BLB 2.5x-15
.ends
