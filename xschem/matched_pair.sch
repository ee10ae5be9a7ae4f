v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=DA}
N -20 0 -40 0 {lab=VSS}
N 20 30 20 50 {lab=DA}
N 20 0 40 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MD1
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 180 -30 180 -50 {lab=DA}
N 140 0 120 0 {lab=GA}
N 180 30 180 50 {lab=S}
N 180 0 200 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MA1
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 340 -30 340 -50 {lab=DB}
N 300 0 280 0 {lab=GB}
N 340 30 340 50 {lab=S}
N 340 0 360 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MB1
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 500 -30 500 -50 {lab=DB}
N 460 0 440 0 {lab=VSS}
N 500 30 500 50 {lab=DB}
N 500 0 520 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MD2
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 660 -30 660 -50 {lab=DB}
N 620 0 600 0 {lab=VSS}
N 660 30 660 50 {lab=DB}
N 660 0 680 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MD3
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -30 820 -50 {lab=DB}
N 780 0 760 0 {lab=GB}
N 820 30 820 50 {lab=S}
N 820 0 840 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MB2
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 980 -30 980 -50 {lab=DA}
N 940 0 920 0 {lab=GA}
N 980 30 980 50 {lab=S}
N 980 0 1000 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MA2
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1140 -30 1140 -50 {lab=DA}
N 1100 0 1080 0 {lab=VSS}
N 1140 30 1140 50 {lab=DA}
N 1140 0 1160 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=MD4
L=0.84
W=1.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=DA}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l5 lab=DA}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=GA}
C {devices/lab_pin.sym} 180 50 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 200 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l9 lab=DB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=GB}
C {devices/lab_pin.sym} 340 50 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 360 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l13 lab=DB}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 500 50 0 1 {name=l15 lab=DB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l17 lab=DB}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 660 50 0 1 {name=l19 lab=DB}
C {devices/lab_pin.sym} 680 0 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l21 lab=DB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l22 lab=GB}
C {devices/lab_pin.sym} 820 50 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 840 0 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l25 lab=DA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 lab=GA}
C {devices/lab_pin.sym} 980 50 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l29 lab=DA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l31 lab=DA}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l32 lab=VSS}
C {devices/iopin.sym} -200 -180 0 1 {name=p1 lab=DA}
C {devices/iopin.sym} -200 -160 0 1 {name=p2 lab=DB}
C {devices/iopin.sym} -200 -140 0 1 {name=p3 lab=GA}
C {devices/iopin.sym} -200 -120 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} -200 -100 0 1 {name=p5 lab=S}
C {devices/iopin.sym} -200 -80 0 1 {name=p6 lab=VSS}
T {matched_pair: nfet pair, W=1.92 L=0.84, 2 fingers each, DABD DBAD} -200 -260 0 0 0.4 0.4 {}
T {Written by sustainbitcells/pair.py from the sizes of the cell matched_pair; do not edit.} -200 120 0 0 0.3 0.3 {}
