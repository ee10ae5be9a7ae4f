* array_column with BL0 and BLB0 in each other's place among the ports
.subckt array_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLB0 BL0 VDD VSS
X0 q0_0 WL0 BL0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
X3 qb0_0 WL0 BLB0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
.ends array_column
