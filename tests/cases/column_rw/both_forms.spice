* column_pair whose cell net is found both in XARRAY and flattened at the top
.subckt column_pair WL0 BL7 BLB7 VDD VSS
XARRAY WL0 BL7 BLB7 VDD VSS column_pair_array
C0 xarray_q0_7 VSS 1f
.ends

.subckt column_pair_array WL0 BL7 BLB7 VDD VSS
X0 BL7 WL0 q0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
.ends
