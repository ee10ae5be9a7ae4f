* two bitlines with ground and coupling capacitors, written for the net capacitance tests
.subckt pair BL BLB VDD VSS
Cw0 BL BLB 2.5e-15
Cw1 BL VDD 1f
Cw2 BLB VSS
+ 0.5e-15
C3 bl VSS 250a
Cw4 BL BL 9e-15
X0 BL VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
.ends
