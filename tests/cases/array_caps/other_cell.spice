* a netlist of another cell
.subckt array_column WL0 BL0 BLB0 VDD VSS
Cw0 BL0 BLB0 2.97f
.ends array_column
