* strap schematic with a card outside its subcircuit
.subckt tapstrap VDD VSS WL
.ends
R1 VDD VSS 1
