* column_pair, flat as an extraction writes it: one cell of column 7 and two devices of its slice
.subckt column_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D6 D7 D8 D9 Q6 Q7 Q8 Q9
+ PCH_B WE_EN SAE VDD VSS
* xarray_q0_9 and xslice0_mq0 are named in this comment only
X0 BL7 WL0 xarray_q0_7 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1806 ps=1.28 w=0.42 l=0.22
X1 xarray_q0_7 xarray_qb0_7 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1806 pd=1.28 as=0.1113 ps=1.37
+ w=0.42 l=0.22
X2 xarray_qb0_7 WL0 BLB7 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1806 pd=1.28 as=0.0588 ps=0.7 w=0.42 l=0.22
X3 BL7 PCH_B VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.252 pd=1.44 as=0.504 ps=2.88 w=0.84 l=0.5
X4 xslice0_dn0 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.252 pd=1.44 as=0.504 ps=2.88 w=0.84 l=0.35
C0 BL7 xarray_q0_7 3.6e-17
C1 BLB7 VSS 2.1f
.ends
