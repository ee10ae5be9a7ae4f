v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DA dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=DB dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GA dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GB dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=S dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {DA} 75 -46 0 1 0.2 0.2 {}
T {DB} 75 -26 0 1 0.2 0.2 {}
T {GA} -75 -46 0 0 0.2 0.2 {}
T {GB} -75 -26 0 0 0.2 0.2 {}
T {S} -75 14 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 -86 0 0 0.3 0.3 {}
T {@name} 80 -78 0 1 0.2 0.2 {}
T {Written by sustainbitcells/pair.py from the sizes of the cell matched_pair; do not edit.} -80 70 0 0 0.15 0.15 {}
