v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 7 -100 -120 -80 -120 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
L 7 -100 120 -80 120 {}
L 7 80 -120 100 -120 {}
L 7 80 -100 100 -100 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 80 60 100 60 {}
L 7 80 80 100 80 {}
L 7 80 100 100 100 {}
L 7 80 120 100 120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WL0 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WL1 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL2 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WL3 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WL4 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL5 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=WL6 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=WL7 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=WL8 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=WL9 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=WL10 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=WL11 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=WL12 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=WL13 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=WL14 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=WL15 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=RWL dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=A0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=A1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=A2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=A3 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=WLEN dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=RWLEN dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=KICK dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
T {WL0} -75 -126 0 0 0.2 0.2 {}
T {WL1} -75 -106 0 0 0.2 0.2 {}
T {WL2} -75 -86 0 0 0.2 0.2 {}
T {WL3} -75 -66 0 0 0.2 0.2 {}
T {WL4} -75 -46 0 0 0.2 0.2 {}
T {WL5} -75 -26 0 0 0.2 0.2 {}
T {WL6} -75 -6 0 0 0.2 0.2 {}
T {WL7} -75 14 0 0 0.2 0.2 {}
T {WL8} -75 34 0 0 0.2 0.2 {}
T {WL9} -75 54 0 0 0.2 0.2 {}
T {WL10} -75 74 0 0 0.2 0.2 {}
T {WL11} -75 94 0 0 0.2 0.2 {}
T {WL12} -75 114 0 0 0.2 0.2 {}
T {WL13} 75 -126 0 1 0.2 0.2 {}
T {WL14} 75 -106 0 1 0.2 0.2 {}
T {WL15} 75 -86 0 1 0.2 0.2 {}
T {RWL} 75 -66 0 1 0.2 0.2 {}
T {A0} 75 -46 0 1 0.2 0.2 {}
T {A1} 75 -26 0 1 0.2 0.2 {}
T {A2} 75 -6 0 1 0.2 0.2 {}
T {A3} 75 14 0 1 0.2 0.2 {}
T {WLEN} 75 34 0 1 0.2 0.2 {}
T {RWLEN} 75 54 0 1 0.2 0.2 {}
T {KICK} 75 74 0 1 0.2 0.2 {}
T {VDD} 75 94 0 1 0.2 0.2 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} -80 -166 0 0 0.3 0.3 {}
T {@name} 80 -158 0 1 0.2 0.2 {}
T {Written by sustainbitcells/periphery/row.py from its device table; do not edit.} -80 150 0 0 0.15 0.15 {}
