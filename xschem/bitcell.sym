v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 80 -80 100 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 40 -80 40 {}
L 7 -100 80 -80 80 {}
L 7 80 40 100 40 {}
L 7 80 80 100 80 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BL dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=BLB dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VPB dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VNB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=Q dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=QB dir=inout}
T {BL} -75 -86 0 0 0.2 0.2 {}
T {BLB} 75 -86 0 1 0.2 0.2 {}
T {WL} -75 -46 0 0 0.2 0.2 {}
T {VDD} -75 34 0 0 0.2 0.2 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {VPB} 75 34 0 1 0.2 0.2 {}
T {VNB} 75 74 0 1 0.2 0.2 {}
T {Q} -75 -6 0 0 0.2 0.2 {}
T {QB} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -126 0 0 0.3 0.3 {}
T {@name} 80 -118 0 1 0.2 0.2 {}
