* netlist of another cell
.subckt tapstrap_other VDD VSS WL
.ends
