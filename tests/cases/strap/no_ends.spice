* strap schematic cut short
.subckt tapstrap VDD VSS WL
