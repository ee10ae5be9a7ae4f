v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 340 -70 340 -60 {lab=Q}
N 340 -60 340 -30 {lab=Q}
N 340 -60 540 -60 {lab=Q}
N 170 -60 260 -60 {lab=Q}
N 260 -60 340 -60 {lab=Q}
N 540 -100 540 -60 {lab=Q}
N 540 -60 540 0 {lab=Q}
N 580 -70 580 -40 {lab=QB}
N 580 -40 580 -30 {lab=QB}
N 380 -40 580 -40 {lab=QB}
N 750 -40 660 -40 {lab=QB}
N 660 -40 580 -40 {lab=QB}
N 380 -100 380 -40 {lab=QB}
N 380 -40 380 0 {lab=QB}
N 110 -60 60 -60 {lab=BL}
N 810 -40 860 -40 {lab=BLB}
N 140 -100 140 -200 {lab=WL}
N 780 -80 780 -200 {lab=WL}
N 100 -200 140 -200 {lab=WL}
N 140 -200 460 -200 {lab=WL}
N 460 -200 780 -200 {lab=WL}
N 340 -130 340 -160 {lab=VDD}
N 580 -130 580 -160 {lab=VDD}
N 340 -160 460 -160 {lab=VDD}
N 460 -160 580 -160 {lab=VDD}
N 340 30 340 60 {lab=VSS}
N 580 30 580 60 {lab=VSS}
N 340 60 460 60 {lab=VSS}
N 460 60 580 60 {lab=VSS}
N 340 -100 230 -100 {lab=VPB}
N 340 0 230 0 {lab=VNB}
N 580 -100 690 -100 {lab=VPB}
N 580 0 690 0 {lab=VNB}
N 140 -60 140 120 {lab=VNB}
N 780 -40 780 140 {lab=VNB}
C {devices/iopin.sym} -120 -240 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} -120 -220 0 1 {name=p2 lab=BLB}
C {devices/iopin.sym} -120 -200 0 1 {name=p3 lab=WL}
C {devices/iopin.sym} -120 -180 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -120 -160 0 1 {name=p5 lab=VSS}
C {devices/iopin.sym} -120 -140 0 1 {name=p6 lab=VPB}
C {devices/iopin.sym} -120 -120 0 1 {name=p7 lab=VNB}
C {devices/iopin.sym} -120 -100 0 1 {name=p8 lab=Q}
C {devices/iopin.sym} -120 -80 0 1 {name=p9 lab=QB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -100 0 1 {name=PU1
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 1 {name=PD1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -80 3 1 {name=PG1
L=0.205
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -100 0 0 {name=PU2
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=PD2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -60 1 0 {name=PG2
L=0.205
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_wire.sym} 260 -60 0 0 {name=l1 lab=Q}
C {devices/lab_wire.sym} 660 -40 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l4 lab=BLB}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l5 lab=WL}
C {devices/lab_wire.sym} 460 -160 0 0 {name=l6 lab=VDD}
C {devices/lab_wire.sym} 460 60 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 230 0 0 0 {name=l9 lab=VNB}
C {devices/lab_pin.sym} 690 -100 0 1 {name=l10 lab=VPB}
C {devices/lab_pin.sym} 690 0 0 1 {name=l11 lab=VNB}
C {devices/lab_pin.sym} 140 120 0 0 {name=l12 lab=VNB}
C {devices/lab_pin.sym} 780 140 0 1 {name=l13 lab=VNB}
T {bitcell_ratio} 60 -300 0 0 0.6 0.6 {}
T {Written by sustainbitcells/schematic.py from bitcell_6t.sch and sizing/sizing.toml; do not edit.} 60 180 0 0 0.3 0.3 {}
