* strap schematic with VDD tied to VSS through a resistor
.subckt tapstrap VDD VSS WL
R1 VDD VSS 0.01
.ends
