v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 -100 0 -80 0 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL dir=inout}
T {VDD} 75 -26 0 1 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {WL} -75 -6 0 0 0.2 0.2 {}
T {@symname} -80 -66 0 0 0.3 0.3 {}
T {@name} 80 -58 0 1 0.2 0.2 {}
