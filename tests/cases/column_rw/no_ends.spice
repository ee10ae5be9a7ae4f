* column_pair that is never closed
.subckt column_pair WL0 BL7 BLB7 VDD VSS
X0 BL7 WL0 xarray_q0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
