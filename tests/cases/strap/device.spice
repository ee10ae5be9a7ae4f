* strap schematic holding a tap diode
.subckt tapstrap VDD VSS WL
XD1 VSS VDD sky130_fd_pr__diode_pw2nd_05v5
+ area=0.1 pj=1.3
.ends
