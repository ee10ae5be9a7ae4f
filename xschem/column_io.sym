v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 80 -50 100 -50 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
L 7 80 50 100 50 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL0 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL1 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB0 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLB1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=D0 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=D1 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=Q0 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=Q1 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=PCH_B dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=WE_EN dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=SAE dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
T {BL0} -75 -66 0 0 0.2 0.2 {}
T {BL1} -75 -46 0 0 0.2 0.2 {}
T {BLB0} -75 -26 0 0 0.2 0.2 {}
T {BLB1} -75 -6 0 0 0.2 0.2 {}
T {D0} -75 14 0 0 0.2 0.2 {}
T {D1} -75 34 0 0 0.2 0.2 {}
T {Q0} -75 54 0 0 0.2 0.2 {}
T {Q1} 75 -56 0 1 0.2 0.2 {}
T {PCH_B} 75 -36 0 1 0.2 0.2 {}
T {WE_EN} 75 -16 0 1 0.2 0.2 {}
T {SAE} 75 4 0 1 0.2 0.2 {}
T {VDD} 75 24 0 1 0.2 0.2 {}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} -80 -106 0 0 0.3 0.3 {}
T {@name} 80 -98 0 1 0.2 0.2 {}
T {Written by sustainbitcells/periphery/column.py from its device table; do not edit.} -80 90 0 0 0.15 0.15 {}
