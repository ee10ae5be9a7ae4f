* strap schematic without WL
.subckt tapstrap VDD VSS
.ends
