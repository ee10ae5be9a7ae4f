* a netlist with devices and no capacitor
.subckt pair BL VDD VSS
X0 BL VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.22
.ends
