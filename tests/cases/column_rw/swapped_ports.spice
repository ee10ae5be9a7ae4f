* column_pair with its data inputs and outputs swapped
.subckt column_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 Q6 Q7 Q8 Q9 D6 D7 D8 D9
+ PCH_B WE_EN SAE VDD VSS
X0 BL7 WL0 xarray_q0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
.ends
