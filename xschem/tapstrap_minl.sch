v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -120 -220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -120 -200 0 1 {name=p3 lab=WL}
T {Well tap and strap cell tapstrap_minl} 60 -300 0 0 0.6 0.6 {}
T {The cell holds no devices. Its N+ and P+ taps are wires in LVS, so it netlists to an empty subcircuit.} 60 -200 0 0 0.3 0.3 {}
T {Written by sustainbitcells/schematic.py from tapstrap.sch; do not edit.} 60 -140 0 0 0.3 0.3 {}
