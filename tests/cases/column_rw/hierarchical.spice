* column_pair in three levels: one cell of column 7 and two devices of its slice
.subckt column_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D6 D7 D8 D9 Q6 Q7 Q8 Q9
+ PCH_B WE_EN SAE VDD VSS
XARRAY WL0 BL7 BLB7 VDD VSS column_pair_array
XSLICE0 BL7 BLB7 D7 Q7 PCH_B VDD VSS column_io
.ends

.subckt column_pair_array WL0 BL7 BLB7 VDD VSS
*.PININFO WL0:B BL7:B BLB7:B VDD:B VSS:B
xr0_7 BL7 BLB7 WL0 VDD VSS VDD VSS q0_7 qb0_7 bitcell
.ends

.subckt column_io BL0 BLB0 D0 Q0 PCH_B VDD VSS
XMPBL0 BL0 PCH_B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMIDP0 dn0 D0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends

.subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB
XPG1 BL WL Q VNB sky130_fd_pr__nfet_01v8_lvt L=0.22 W=0.42
XPD1 Q QB VSS VNB sky130_fd_pr__nfet_01v8_lvt L=0.22 W=0.42
XPU1 Q QB VDD VPB sky130_fd_pr__pfet_01v8_lvt L=0.42 W=0.42
XPG2 BLB WL QB VNB sky130_fd_pr__nfet_01v8_lvt L=0.22 W=0.42
XPD2 QB Q VSS VNB sky130_fd_pr__nfet_01v8_lvt L=0.22 W=0.42
XPU2 QB Q VDD VPB sky130_fd_pr__pfet_01v8_lvt L=0.42 W=0.42
.ends
