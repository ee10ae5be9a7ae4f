* a capacitor line without its value
.subckt pair BL BLB
Cw0 BL BLB
.ends
