* strap schematic with VSS wired onto VDD
.subckt tapstrap VDD VDD WL
.ends
