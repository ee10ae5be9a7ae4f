* bitcell with its Q-gated devices moved to QI
.subckt bitcell BL BLB WL VDD VSS VPB VNB Q QB
X0 Q QB VSS VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17745 pd=1.265 as=0.1113 ps=1.37 w=0.42 l=0.25
X1 VSS QI QB VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.17745 ps=1.265 w=0.42 l=0.25
X2 Q WL BL VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17745 pd=1.265 as=0.1113 ps=1.37 w=0.42 l=0.25
X3 QB WL BLB VNB sky130_fd_pr__nfet_01v8_lvt ad=0.17745 pd=1.265 as=0.1113 ps=1.37 w=0.42 l=0.25
X4 VDD QI QB VPB sky130_fd_pr__pfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.45
X5 Q QB VDD VPB sky130_fd_pr__pfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.45
Cw0 BL BLB 1.9131e-16
Cw15 Q QB 3.4701e-16
.ends bitcell
