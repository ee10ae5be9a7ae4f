* strap schematic with a fourth port
.subckt tapstrap VDD VSS WL VPB
.ends
