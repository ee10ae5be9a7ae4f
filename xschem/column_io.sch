v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 50 {lab=BL0}
N -20 0 -40 0 {lab=BLB0}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MKBL0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 30 180 50 {lab=BL0}
N 140 0 120 0 {lab=PCH_B}
N 180 -30 180 -50 {lab=VDD}
N 180 0 200 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=MPBL0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 340 30 340 50 {lab=BL0}
N 300 0 280 0 {lab=PCH_B}
N 340 -30 340 -50 {lab=BLB0}
N 340 0 360 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MPEQ0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 500 30 500 50 {lab=BLB0}
N 460 0 440 0 {lab=PCH_B}
N 500 -30 500 -50 {lab=VDD}
N 500 0 520 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MPBLB0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 660 30 660 50 {lab=BLB0}
N 620 0 600 0 {lab=BL0}
N 660 -30 660 -50 {lab=VDD}
N 660 0 680 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MKBLB0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 30 820 50 {lab=dn0}
N 780 0 760 0 {lab=D0}
N 820 -30 820 -50 {lab=VDD}
N 820 0 840 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MIDP0
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 980 -30 980 -50 {lab=dn0}
N 940 0 920 0 {lab=D0}
N 980 30 980 50 {lab=VSS}
N 980 0 1000 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MIDN0
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1140 -30 1140 -50 {lab=BL0}
N 1100 0 1080 0 {lab=WE_EN}
N 1140 30 1140 50 {lab=wa00}
N 1140 0 1160 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=MWBL00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1300 -30 1300 -50 {lab=wa00}
N 1260 0 1240 0 {lab=dn0}
N 1300 30 1300 50 {lab=VSS}
N 1300 0 1320 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=MWDN00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 -30 1460 -50 {lab=wa10}
N 1420 0 1400 0 {lab=dn0}
N 1460 30 1460 50 {lab=VSS}
N 1460 0 1480 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MWDN10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 -30 1620 -50 {lab=BL0}
N 1580 0 1560 0 {lab=WE_EN}
N 1620 30 1620 50 {lab=wa10}
N 1620 0 1640 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MWBL10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 -30 1780 -50 {lab=BLB0}
N 1740 0 1720 0 {lab=WE_EN}
N 1780 30 1780 50 {lab=wb00}
N 1780 0 1800 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 0 0 0 {name=MWBLB00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1940 -30 1940 -50 {lab=wb00}
N 1900 0 1880 0 {lab=D0}
N 1940 30 1940 50 {lab=VSS}
N 1940 0 1960 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=MWD00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2100 -30 2100 -50 {lab=wb10}
N 2060 0 2040 0 {lab=D0}
N 2100 30 2100 50 {lab=VSS}
N 2100 0 2120 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=MWD10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2260 -30 2260 -50 {lab=BLB0}
N 2220 0 2200 0 {lab=WE_EN}
N 2260 30 2260 50 {lab=wb10}
N 2260 0 2280 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=MWBLB10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2420 -30 2420 -50 {lab=s0}
N 2380 0 2360 0 {lab=SAE}
N 2420 30 2420 50 {lab=VSS}
N 2420 0 2440 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MTAIL0
L=1
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2580 -30 2580 -50 {lab=ob0}
N 2540 0 2520 0 {lab=oa0}
N 2580 30 2580 50 {lab=da0}
N 2580 0 2600 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 0 0 0 {name=MNA00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2740 -30 2740 -50 {lab=ob0}
N 2700 0 2680 0 {lab=oa0}
N 2740 30 2740 50 {lab=da0}
N 2740 0 2760 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 0 0 0 {name=MNA10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2900 -30 2900 -50 {lab=ob0}
N 2860 0 2840 0 {lab=oa0}
N 2900 30 2900 50 {lab=da0}
N 2900 0 2920 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 0 0 0 {name=MNA20
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3060 -30 3060 -50 {lab=oa0}
N 3020 0 3000 0 {lab=ob0}
N 3060 30 3060 50 {lab=db0}
N 3060 0 3080 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 0 0 0 {name=MNB00
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3220 -30 3220 -50 {lab=oa0}
N 3180 0 3160 0 {lab=ob0}
N 3220 30 3220 50 {lab=db0}
N 3220 0 3240 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MNB10
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3380 -30 3380 -50 {lab=oa0}
N 3340 0 3320 0 {lab=ob0}
N 3380 30 3380 50 {lab=db0}
N 3380 0 3400 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 0 0 0 {name=MNB20
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3540 30 3540 50 {lab=ob0}
N 3500 0 3480 0 {lab=oa0}
N 3540 -30 3540 -50 {lab=VDD}
N 3540 0 3560 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 0 0 0 {name=MPA00
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3700 30 3700 50 {lab=ob0}
N 3660 0 3640 0 {lab=oa0}
N 3700 -30 3700 -50 {lab=VDD}
N 3700 0 3720 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 0 0 0 {name=MPA10
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3860 30 3860 50 {lab=oa0}
N 3820 0 3800 0 {lab=ob0}
N 3860 -30 3860 -50 {lab=VDD}
N 3860 0 3880 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 0 0 0 {name=MPB00
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 30 4020 50 {lab=oa0}
N 3980 0 3960 0 {lab=ob0}
N 4020 -30 4020 -50 {lab=VDD}
N 4020 0 4040 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MPB10
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4180 -30 4180 -50 {lab=SAE}
N 4140 0 4120 0 {lab=oa0}
N 4180 30 4180 50 {lab=SAE}
N 4180 0 4200 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 0 0 0 {name=MKA00
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4340 -30 4340 -50 {lab=SAE}
N 4300 0 4280 0 {lab=oa0}
N 4340 30 4340 50 {lab=SAE}
N 4340 0 4360 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 0 0 0 {name=MKA10
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4500 -30 4500 -50 {lab=SAE}
N 4460 0 4440 0 {lab=ob0}
N 4500 30 4500 50 {lab=SAE}
N 4500 0 4520 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 0 0 0 {name=MKB00
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4660 -30 4660 -50 {lab=SAE}
N 4620 0 4600 0 {lab=ob0}
N 4660 30 4660 50 {lab=SAE}
N 4660 0 4680 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4640 0 0 0 {name=MKB10
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4820 30 4820 50 {lab=oa0}
N 4780 0 4760 0 {lab=SAE}
N 4820 -30 4820 -50 {lab=VDD}
N 4820 0 4840 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MROA0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4980 30 4980 50 {lab=ob0}
N 4940 0 4920 0 {lab=SAE}
N 4980 -30 4980 -50 {lab=VDD}
N 4980 0 5000 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 0 0 0 {name=MROB0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5140 30 5140 50 {lab=da0}
N 5100 0 5080 0 {lab=SAE}
N 5140 -30 5140 -50 {lab=VDD}
N 5140 0 5160 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 0 0 0 {name=MRDA0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5300 30 5300 50 {lab=db0}
N 5260 0 5240 0 {lab=SAE}
N 5300 -30 5300 -50 {lab=VDD}
N 5300 0 5320 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 0 0 0 {name=MRDB0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5460 30 5460 50 {lab=oai0}
N 5420 0 5400 0 {lab=oa0}
N 5460 -30 5460 -50 {lab=VDD}
N 5460 0 5480 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5440 0 0 0 {name=MBAP0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5620 -30 5620 -50 {lab=oai0}
N 5580 0 5560 0 {lab=oa0}
N 5620 30 5620 50 {lab=VSS}
N 5620 0 5640 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 0 0 0 {name=MBAN0
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 5780 30 5780 50 {lab=obi0}
N 5740 0 5720 0 {lab=ob0}
N 5780 -30 5780 -50 {lab=VDD}
N 5780 0 5800 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5760 0 0 0 {name=MBBP0
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5940 -30 5940 -50 {lab=obi0}
N 5900 0 5880 0 {lab=ob0}
N 5940 30 5940 50 {lab=VSS}
N 5940 0 5960 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 0 0 0 {name=MBBN0
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6100 30 6100 50 {lab=mq0}
N 6060 0 6040 0 {lab=oai0}
N 6100 -30 6100 -50 {lab=VDD}
N 6100 0 6120 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6080 0 0 0 {name=MPQ10
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6260 30 6260 50 {lab=Q0}
N 6220 0 6200 0 {lab=qb0}
N 6260 -30 6260 -50 {lab=mq0}
N 6260 0 6280 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 0 0 0 {name=MPQ20
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6420 -30 6420 -50 {lab=Q0}
N 6380 0 6360 0 {lab=oai0}
N 6420 30 6420 50 {lab=VSS}
N 6420 0 6440 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 0 0 0 {name=MNQ10
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6580 -30 6580 -50 {lab=Q0}
N 6540 0 6520 0 {lab=qb0}
N 6580 30 6580 50 {lab=VSS}
N 6580 0 6600 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 0 0 0 {name=MNQ20
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6740 30 6740 50 {lab=mqb0}
N 6700 0 6680 0 {lab=obi0}
N 6740 -30 6740 -50 {lab=VDD}
N 6740 0 6760 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6720 0 0 0 {name=MPQB10
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6900 30 6900 50 {lab=qb0}
N 6860 0 6840 0 {lab=Q0}
N 6900 -30 6900 -50 {lab=mqb0}
N 6900 0 6920 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6880 0 0 0 {name=MPQB20
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 7060 -30 7060 -50 {lab=qb0}
N 7020 0 7000 0 {lab=obi0}
N 7060 30 7060 50 {lab=VSS}
N 7060 0 7080 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7040 0 0 0 {name=MNQB10
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 7220 -30 7220 -50 {lab=qb0}
N 7180 0 7160 0 {lab=Q0}
N 7220 30 7220 50 {lab=VSS}
N 7220 0 7240 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 0 0 0 {name=MNQB20
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {matched_pair.sym} -400 0 0 0 {name=XPAIR0}
N 20 630 20 650 {lab=BL1}
N -20 600 -40 600 {lab=BLB1}
N 20 570 20 550 {lab=VDD}
N 20 600 40 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MKBL1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 630 180 650 {lab=BL1}
N 140 600 120 600 {lab=PCH_B}
N 180 570 180 550 {lab=VDD}
N 180 600 200 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 600 0 0 {name=MPBL1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 340 630 340 650 {lab=BL1}
N 300 600 280 600 {lab=PCH_B}
N 340 570 340 550 {lab=BLB1}
N 340 600 360 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 600 0 0 {name=MPEQ1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 500 630 500 650 {lab=BLB1}
N 460 600 440 600 {lab=PCH_B}
N 500 570 500 550 {lab=VDD}
N 500 600 520 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 600 0 0 {name=MPBLB1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 660 630 660 650 {lab=BLB1}
N 620 600 600 600 {lab=BL1}
N 660 570 660 550 {lab=VDD}
N 660 600 680 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 600 0 0 {name=MKBLB1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 630 820 650 {lab=dn1}
N 780 600 760 600 {lab=D1}
N 820 570 820 550 {lab=VDD}
N 820 600 840 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MIDP1
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 980 570 980 550 {lab=dn1}
N 940 600 920 600 {lab=D1}
N 980 630 980 650 {lab=VSS}
N 980 600 1000 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 600 0 0 {name=MIDN1
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1140 570 1140 550 {lab=BL1}
N 1100 600 1080 600 {lab=WE_EN}
N 1140 630 1140 650 {lab=wa01}
N 1140 600 1160 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 600 0 0 {name=MWBL01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1300 570 1300 550 {lab=wa01}
N 1260 600 1240 600 {lab=dn1}
N 1300 630 1300 650 {lab=VSS}
N 1300 600 1320 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 600 0 0 {name=MWDN01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1460 570 1460 550 {lab=wa11}
N 1420 600 1400 600 {lab=dn1}
N 1460 630 1460 650 {lab=VSS}
N 1460 600 1480 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 600 0 0 {name=MWDN11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 570 1620 550 {lab=BL1}
N 1580 600 1560 600 {lab=WE_EN}
N 1620 630 1620 650 {lab=wa11}
N 1620 600 1640 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MWBL11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 570 1780 550 {lab=BLB1}
N 1740 600 1720 600 {lab=WE_EN}
N 1780 630 1780 650 {lab=wb01}
N 1780 600 1800 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 600 0 0 {name=MWBLB01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1940 570 1940 550 {lab=wb01}
N 1900 600 1880 600 {lab=D1}
N 1940 630 1940 650 {lab=VSS}
N 1940 600 1960 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 600 0 0 {name=MWD01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2100 570 2100 550 {lab=wb11}
N 2060 600 2040 600 {lab=D1}
N 2100 630 2100 650 {lab=VSS}
N 2100 600 2120 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 600 0 0 {name=MWD11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2260 570 2260 550 {lab=BLB1}
N 2220 600 2200 600 {lab=WE_EN}
N 2260 630 2260 650 {lab=wb11}
N 2260 600 2280 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 600 0 0 {name=MWBLB11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2420 570 2420 550 {lab=s1}
N 2380 600 2360 600 {lab=SAE}
N 2420 630 2420 650 {lab=VSS}
N 2420 600 2440 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MTAIL1
L=1
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2580 570 2580 550 {lab=ob1}
N 2540 600 2520 600 {lab=oa1}
N 2580 630 2580 650 {lab=da1}
N 2580 600 2600 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 600 0 0 {name=MNA01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2740 570 2740 550 {lab=ob1}
N 2700 600 2680 600 {lab=oa1}
N 2740 630 2740 650 {lab=da1}
N 2740 600 2760 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 600 0 0 {name=MNA11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2900 570 2900 550 {lab=ob1}
N 2860 600 2840 600 {lab=oa1}
N 2900 630 2900 650 {lab=da1}
N 2900 600 2920 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 600 0 0 {name=MNA21
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3060 570 3060 550 {lab=oa1}
N 3020 600 3000 600 {lab=ob1}
N 3060 630 3060 650 {lab=db1}
N 3060 600 3080 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 600 0 0 {name=MNB01
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3220 570 3220 550 {lab=oa1}
N 3180 600 3160 600 {lab=ob1}
N 3220 630 3220 650 {lab=db1}
N 3220 600 3240 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 600 0 0 {name=MNB11
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3380 570 3380 550 {lab=oa1}
N 3340 600 3320 600 {lab=ob1}
N 3380 630 3380 650 {lab=db1}
N 3380 600 3400 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 600 0 0 {name=MNB21
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3540 630 3540 650 {lab=ob1}
N 3500 600 3480 600 {lab=oa1}
N 3540 570 3540 550 {lab=VDD}
N 3540 600 3560 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 600 0 0 {name=MPA01
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3700 630 3700 650 {lab=ob1}
N 3660 600 3640 600 {lab=oa1}
N 3700 570 3700 550 {lab=VDD}
N 3700 600 3720 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 600 0 0 {name=MPA11
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3860 630 3860 650 {lab=oa1}
N 3820 600 3800 600 {lab=ob1}
N 3860 570 3860 550 {lab=VDD}
N 3860 600 3880 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 600 0 0 {name=MPB01
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4020 630 4020 650 {lab=oa1}
N 3980 600 3960 600 {lab=ob1}
N 4020 570 4020 550 {lab=VDD}
N 4020 600 4040 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 600 0 0 {name=MPB11
L=1
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4180 570 4180 550 {lab=SAE}
N 4140 600 4120 600 {lab=oa1}
N 4180 630 4180 650 {lab=SAE}
N 4180 600 4200 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 600 0 0 {name=MKA01
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4340 570 4340 550 {lab=SAE}
N 4300 600 4280 600 {lab=oa1}
N 4340 630 4340 650 {lab=SAE}
N 4340 600 4360 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 600 0 0 {name=MKA11
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4500 570 4500 550 {lab=SAE}
N 4460 600 4440 600 {lab=ob1}
N 4500 630 4500 650 {lab=SAE}
N 4500 600 4520 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 600 0 0 {name=MKB01
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4660 570 4660 550 {lab=SAE}
N 4620 600 4600 600 {lab=ob1}
N 4660 630 4660 650 {lab=SAE}
N 4660 600 4680 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4640 600 0 0 {name=MKB11
L=0.84
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4820 630 4820 650 {lab=oa1}
N 4780 600 4760 600 {lab=SAE}
N 4820 570 4820 550 {lab=VDD}
N 4820 600 4840 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 600 0 0 {name=MROA1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4980 630 4980 650 {lab=ob1}
N 4940 600 4920 600 {lab=SAE}
N 4980 570 4980 550 {lab=VDD}
N 4980 600 5000 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 600 0 0 {name=MROB1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5140 630 5140 650 {lab=da1}
N 5100 600 5080 600 {lab=SAE}
N 5140 570 5140 550 {lab=VDD}
N 5140 600 5160 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5120 600 0 0 {name=MRDA1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5300 630 5300 650 {lab=db1}
N 5260 600 5240 600 {lab=SAE}
N 5300 570 5300 550 {lab=VDD}
N 5300 600 5320 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 600 0 0 {name=MRDB1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5460 630 5460 650 {lab=oai1}
N 5420 600 5400 600 {lab=oa1}
N 5460 570 5460 550 {lab=VDD}
N 5460 600 5480 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5440 600 0 0 {name=MBAP1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5620 570 5620 550 {lab=oai1}
N 5580 600 5560 600 {lab=oa1}
N 5620 630 5620 650 {lab=VSS}
N 5620 600 5640 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 600 0 0 {name=MBAN1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 5780 630 5780 650 {lab=obi1}
N 5740 600 5720 600 {lab=ob1}
N 5780 570 5780 550 {lab=VDD}
N 5780 600 5800 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5760 600 0 0 {name=MBBP1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 5940 570 5940 550 {lab=obi1}
N 5900 600 5880 600 {lab=ob1}
N 5940 630 5940 650 {lab=VSS}
N 5940 600 5960 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 600 0 0 {name=MBBN1
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6100 630 6100 650 {lab=mq1}
N 6060 600 6040 600 {lab=oai1}
N 6100 570 6100 550 {lab=VDD}
N 6100 600 6120 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6080 600 0 0 {name=MPQ11
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6260 630 6260 650 {lab=Q1}
N 6220 600 6200 600 {lab=qb1}
N 6260 570 6260 550 {lab=mq1}
N 6260 600 6280 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 600 0 0 {name=MPQ21
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6420 570 6420 550 {lab=Q1}
N 6380 600 6360 600 {lab=oai1}
N 6420 630 6420 650 {lab=VSS}
N 6420 600 6440 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 600 0 0 {name=MNQ11
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6580 570 6580 550 {lab=Q1}
N 6540 600 6520 600 {lab=qb1}
N 6580 630 6580 650 {lab=VSS}
N 6580 600 6600 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 600 0 0 {name=MNQ21
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 6740 630 6740 650 {lab=mqb1}
N 6700 600 6680 600 {lab=obi1}
N 6740 570 6740 550 {lab=VDD}
N 6740 600 6760 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6720 600 0 0 {name=MPQB11
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 6900 630 6900 650 {lab=qb1}
N 6860 600 6840 600 {lab=Q1}
N 6900 570 6900 550 {lab=mqb1}
N 6900 600 6920 600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6880 600 0 0 {name=MPQB21
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 7060 570 7060 550 {lab=qb1}
N 7020 600 7000 600 {lab=obi1}
N 7060 630 7060 650 {lab=VSS}
N 7060 600 7080 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7040 600 0 0 {name=MNQB11
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 7220 570 7220 550 {lab=qb1}
N 7180 600 7160 600 {lab=Q1}
N 7220 630 7220 650 {lab=VSS}
N 7220 600 7240 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 600 0 0 {name=MNQB21
L=0.5
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {matched_pair.sym} -400 600 0 0 {name=XPAIR1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=BL0}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 lab=BLB0}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 180 50 0 1 {name=l5 lab=BL0}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=PCH_B}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 200 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 340 50 0 1 {name=l9 lab=BL0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=PCH_B}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l11 lab=BLB0}
C {devices/lab_pin.sym} 360 0 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 500 50 0 1 {name=l13 lab=BLB0}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 lab=PCH_B}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 660 50 0 1 {name=l17 lab=BLB0}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 lab=BL0}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 820 50 0 1 {name=l21 lab=dn0}
C {devices/lab_pin.sym} 760 0 0 0 {name=l22 lab=D0}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 840 0 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l25 lab=dn0}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 lab=D0}
C {devices/lab_pin.sym} 980 50 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l29 lab=BL0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 lab=WE_EN}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l31 lab=wa00}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l33 lab=wa00}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l34 lab=dn0}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l37 lab=wa10}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l38 lab=dn0}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l41 lab=BL0}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l42 lab=WE_EN}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l43 lab=wa10}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1780 -50 0 1 {name=l45 lab=BLB0}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l46 lab=WE_EN}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l47 lab=wb00}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l49 lab=wb00}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l50 lab=D0}
C {devices/lab_pin.sym} 1940 50 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l53 lab=wb10}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l54 lab=D0}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2260 -50 0 1 {name=l57 lab=BLB0}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l58 lab=WE_EN}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l59 lab=wb10}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l61 lab=s0}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l62 lab=SAE}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l65 lab=ob0}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l66 lab=oa0}
C {devices/lab_pin.sym} 2580 50 0 1 {name=l67 lab=da0}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2740 -50 0 1 {name=l69 lab=ob0}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l70 lab=oa0}
C {devices/lab_pin.sym} 2740 50 0 1 {name=l71 lab=da0}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2900 -50 0 1 {name=l73 lab=ob0}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l74 lab=oa0}
C {devices/lab_pin.sym} 2900 50 0 1 {name=l75 lab=da0}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 3060 -50 0 1 {name=l77 lab=oa0}
C {devices/lab_pin.sym} 3000 0 0 0 {name=l78 lab=ob0}
C {devices/lab_pin.sym} 3060 50 0 1 {name=l79 lab=db0}
C {devices/lab_pin.sym} 3080 0 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l81 lab=oa0}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l82 lab=ob0}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l83 lab=db0}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 3380 -50 0 1 {name=l85 lab=oa0}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l86 lab=ob0}
C {devices/lab_pin.sym} 3380 50 0 1 {name=l87 lab=db0}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 3540 50 0 1 {name=l89 lab=ob0}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l90 lab=oa0}
C {devices/lab_pin.sym} 3540 -50 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3560 0 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 3700 50 0 1 {name=l93 lab=ob0}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l94 lab=oa0}
C {devices/lab_pin.sym} 3700 -50 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 3860 50 0 1 {name=l97 lab=oa0}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l98 lab=ob0}
C {devices/lab_pin.sym} 3860 -50 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 4020 50 0 1 {name=l101 lab=oa0}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l102 lab=ob0}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 4040 0 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 4180 -50 0 1 {name=l105 lab=SAE}
C {devices/lab_pin.sym} 4120 0 0 0 {name=l106 lab=oa0}
C {devices/lab_pin.sym} 4180 50 0 1 {name=l107 lab=SAE}
C {devices/lab_pin.sym} 4200 0 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 4340 -50 0 1 {name=l109 lab=SAE}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l110 lab=oa0}
C {devices/lab_pin.sym} 4340 50 0 1 {name=l111 lab=SAE}
C {devices/lab_pin.sym} 4360 0 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 4500 -50 0 1 {name=l113 lab=SAE}
C {devices/lab_pin.sym} 4440 0 0 0 {name=l114 lab=ob0}
C {devices/lab_pin.sym} 4500 50 0 1 {name=l115 lab=SAE}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 4660 -50 0 1 {name=l117 lab=SAE}
C {devices/lab_pin.sym} 4600 0 0 0 {name=l118 lab=ob0}
C {devices/lab_pin.sym} 4660 50 0 1 {name=l119 lab=SAE}
C {devices/lab_pin.sym} 4680 0 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l121 lab=oa0}
C {devices/lab_pin.sym} 4760 0 0 0 {name=l122 lab=SAE}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 4840 0 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 4980 50 0 1 {name=l125 lab=ob0}
C {devices/lab_pin.sym} 4920 0 0 0 {name=l126 lab=SAE}
C {devices/lab_pin.sym} 4980 -50 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 5000 0 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 5140 50 0 1 {name=l129 lab=da0}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l130 lab=SAE}
C {devices/lab_pin.sym} 5140 -50 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 5160 0 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 5300 50 0 1 {name=l133 lab=db0}
C {devices/lab_pin.sym} 5240 0 0 0 {name=l134 lab=SAE}
C {devices/lab_pin.sym} 5300 -50 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 5460 50 0 1 {name=l137 lab=oai0}
C {devices/lab_pin.sym} 5400 0 0 0 {name=l138 lab=oa0}
C {devices/lab_pin.sym} 5460 -50 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 5480 0 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 5620 -50 0 1 {name=l141 lab=oai0}
C {devices/lab_pin.sym} 5560 0 0 0 {name=l142 lab=oa0}
C {devices/lab_pin.sym} 5620 50 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 5640 0 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 5780 50 0 1 {name=l145 lab=obi0}
C {devices/lab_pin.sym} 5720 0 0 0 {name=l146 lab=ob0}
C {devices/lab_pin.sym} 5780 -50 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 5800 0 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 5940 -50 0 1 {name=l149 lab=obi0}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l150 lab=ob0}
C {devices/lab_pin.sym} 5940 50 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 5960 0 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 6100 50 0 1 {name=l153 lab=mq0}
C {devices/lab_pin.sym} 6040 0 0 0 {name=l154 lab=oai0}
C {devices/lab_pin.sym} 6100 -50 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 6120 0 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 6260 50 0 1 {name=l157 lab=Q0}
C {devices/lab_pin.sym} 6200 0 0 0 {name=l158 lab=qb0}
C {devices/lab_pin.sym} 6260 -50 0 1 {name=l159 lab=mq0}
C {devices/lab_pin.sym} 6280 0 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 6420 -50 0 1 {name=l161 lab=Q0}
C {devices/lab_pin.sym} 6360 0 0 0 {name=l162 lab=oai0}
C {devices/lab_pin.sym} 6420 50 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 6440 0 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 6580 -50 0 1 {name=l165 lab=Q0}
C {devices/lab_pin.sym} 6520 0 0 0 {name=l166 lab=qb0}
C {devices/lab_pin.sym} 6580 50 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 6600 0 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 6740 50 0 1 {name=l169 lab=mqb0}
C {devices/lab_pin.sym} 6680 0 0 0 {name=l170 lab=obi0}
C {devices/lab_pin.sym} 6740 -50 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 6760 0 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 6900 50 0 1 {name=l173 lab=qb0}
C {devices/lab_pin.sym} 6840 0 0 0 {name=l174 lab=Q0}
C {devices/lab_pin.sym} 6900 -50 0 1 {name=l175 lab=mqb0}
C {devices/lab_pin.sym} 6920 0 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 7060 -50 0 1 {name=l177 lab=qb0}
C {devices/lab_pin.sym} 7000 0 0 0 {name=l178 lab=obi0}
C {devices/lab_pin.sym} 7060 50 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 7080 0 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 7220 -50 0 1 {name=l181 lab=qb0}
C {devices/lab_pin.sym} 7160 0 0 0 {name=l182 lab=Q0}
C {devices/lab_pin.sym} 7220 50 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 7240 0 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} -300 -40 0 1 {name=l185 lab=da0}
C {devices/lab_pin.sym} -300 -20 0 1 {name=l186 lab=db0}
C {devices/lab_pin.sym} -500 -40 0 0 {name=l187 lab=BL0}
C {devices/lab_pin.sym} -500 -20 0 0 {name=l188 lab=BLB0}
C {devices/lab_pin.sym} -500 20 0 0 {name=l189 lab=s0}
C {devices/lab_pin.sym} -500 40 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l191 lab=BL1}
C {devices/lab_pin.sym} -40 600 0 0 {name=l192 lab=BLB1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 40 600 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 180 650 0 1 {name=l195 lab=BL1}
C {devices/lab_pin.sym} 120 600 0 0 {name=l196 lab=PCH_B}
C {devices/lab_pin.sym} 180 550 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 200 600 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 340 650 0 1 {name=l199 lab=BL1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l200 lab=PCH_B}
C {devices/lab_pin.sym} 340 550 0 1 {name=l201 lab=BLB1}
C {devices/lab_pin.sym} 360 600 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 500 650 0 1 {name=l203 lab=BLB1}
C {devices/lab_pin.sym} 440 600 0 0 {name=l204 lab=PCH_B}
C {devices/lab_pin.sym} 500 550 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 520 600 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 660 650 0 1 {name=l207 lab=BLB1}
C {devices/lab_pin.sym} 600 600 0 0 {name=l208 lab=BL1}
C {devices/lab_pin.sym} 660 550 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 680 600 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 820 650 0 1 {name=l211 lab=dn1}
C {devices/lab_pin.sym} 760 600 0 0 {name=l212 lab=D1}
C {devices/lab_pin.sym} 820 550 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 840 600 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 980 550 0 1 {name=l215 lab=dn1}
C {devices/lab_pin.sym} 920 600 0 0 {name=l216 lab=D1}
C {devices/lab_pin.sym} 980 650 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l219 lab=BL1}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l220 lab=WE_EN}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l221 lab=wa01}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l223 lab=wa01}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l224 lab=dn1}
C {devices/lab_pin.sym} 1300 650 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l227 lab=wa11}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l228 lab=dn1}
C {devices/lab_pin.sym} 1460 650 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l231 lab=BL1}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l232 lab=WE_EN}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l233 lab=wa11}
C {devices/lab_pin.sym} 1640 600 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l235 lab=BLB1}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l236 lab=WE_EN}
C {devices/lab_pin.sym} 1780 650 0 1 {name=l237 lab=wb01}
C {devices/lab_pin.sym} 1800 600 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l239 lab=wb01}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l240 lab=D1}
C {devices/lab_pin.sym} 1940 650 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1960 600 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l243 lab=wb11}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l244 lab=D1}
C {devices/lab_pin.sym} 2100 650 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 2260 550 0 1 {name=l247 lab=BLB1}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l248 lab=WE_EN}
C {devices/lab_pin.sym} 2260 650 0 1 {name=l249 lab=wb11}
C {devices/lab_pin.sym} 2280 600 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l251 lab=s1}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l252 lab=SAE}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 2580 550 0 1 {name=l255 lab=ob1}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l256 lab=oa1}
C {devices/lab_pin.sym} 2580 650 0 1 {name=l257 lab=da1}
C {devices/lab_pin.sym} 2600 600 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l259 lab=ob1}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l260 lab=oa1}
C {devices/lab_pin.sym} 2740 650 0 1 {name=l261 lab=da1}
C {devices/lab_pin.sym} 2760 600 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l263 lab=ob1}
C {devices/lab_pin.sym} 2840 600 0 0 {name=l264 lab=oa1}
C {devices/lab_pin.sym} 2900 650 0 1 {name=l265 lab=da1}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 3060 550 0 1 {name=l267 lab=oa1}
C {devices/lab_pin.sym} 3000 600 0 0 {name=l268 lab=ob1}
C {devices/lab_pin.sym} 3060 650 0 1 {name=l269 lab=db1}
C {devices/lab_pin.sym} 3080 600 0 1 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l271 lab=oa1}
C {devices/lab_pin.sym} 3160 600 0 0 {name=l272 lab=ob1}
C {devices/lab_pin.sym} 3220 650 0 1 {name=l273 lab=db1}
C {devices/lab_pin.sym} 3240 600 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 3380 550 0 1 {name=l275 lab=oa1}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l276 lab=ob1}
C {devices/lab_pin.sym} 3380 650 0 1 {name=l277 lab=db1}
C {devices/lab_pin.sym} 3400 600 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 3540 650 0 1 {name=l279 lab=ob1}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l280 lab=oa1}
C {devices/lab_pin.sym} 3540 550 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 3560 600 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 3700 650 0 1 {name=l283 lab=ob1}
C {devices/lab_pin.sym} 3640 600 0 0 {name=l284 lab=oa1}
C {devices/lab_pin.sym} 3700 550 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 3720 600 0 1 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 3860 650 0 1 {name=l287 lab=oa1}
C {devices/lab_pin.sym} 3800 600 0 0 {name=l288 lab=ob1}
C {devices/lab_pin.sym} 3860 550 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 3880 600 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 4020 650 0 1 {name=l291 lab=oa1}
C {devices/lab_pin.sym} 3960 600 0 0 {name=l292 lab=ob1}
C {devices/lab_pin.sym} 4020 550 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 4040 600 0 1 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 4180 550 0 1 {name=l295 lab=SAE}
C {devices/lab_pin.sym} 4120 600 0 0 {name=l296 lab=oa1}
C {devices/lab_pin.sym} 4180 650 0 1 {name=l297 lab=SAE}
C {devices/lab_pin.sym} 4200 600 0 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 4340 550 0 1 {name=l299 lab=SAE}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l300 lab=oa1}
C {devices/lab_pin.sym} 4340 650 0 1 {name=l301 lab=SAE}
C {devices/lab_pin.sym} 4360 600 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 4500 550 0 1 {name=l303 lab=SAE}
C {devices/lab_pin.sym} 4440 600 0 0 {name=l304 lab=ob1}
C {devices/lab_pin.sym} 4500 650 0 1 {name=l305 lab=SAE}
C {devices/lab_pin.sym} 4520 600 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 4660 550 0 1 {name=l307 lab=SAE}
C {devices/lab_pin.sym} 4600 600 0 0 {name=l308 lab=ob1}
C {devices/lab_pin.sym} 4660 650 0 1 {name=l309 lab=SAE}
C {devices/lab_pin.sym} 4680 600 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 4820 650 0 1 {name=l311 lab=oa1}
C {devices/lab_pin.sym} 4760 600 0 0 {name=l312 lab=SAE}
C {devices/lab_pin.sym} 4820 550 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 4840 600 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 4980 650 0 1 {name=l315 lab=ob1}
C {devices/lab_pin.sym} 4920 600 0 0 {name=l316 lab=SAE}
C {devices/lab_pin.sym} 4980 550 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 5000 600 0 1 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 5140 650 0 1 {name=l319 lab=da1}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l320 lab=SAE}
C {devices/lab_pin.sym} 5140 550 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 5160 600 0 1 {name=l322 lab=VDD}
C {devices/lab_pin.sym} 5300 650 0 1 {name=l323 lab=db1}
C {devices/lab_pin.sym} 5240 600 0 0 {name=l324 lab=SAE}
C {devices/lab_pin.sym} 5300 550 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 5320 600 0 1 {name=l326 lab=VDD}
C {devices/lab_pin.sym} 5460 650 0 1 {name=l327 lab=oai1}
C {devices/lab_pin.sym} 5400 600 0 0 {name=l328 lab=oa1}
C {devices/lab_pin.sym} 5460 550 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 5480 600 0 1 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 5620 550 0 1 {name=l331 lab=oai1}
C {devices/lab_pin.sym} 5560 600 0 0 {name=l332 lab=oa1}
C {devices/lab_pin.sym} 5620 650 0 1 {name=l333 lab=VSS}
C {devices/lab_pin.sym} 5640 600 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 5780 650 0 1 {name=l335 lab=obi1}
C {devices/lab_pin.sym} 5720 600 0 0 {name=l336 lab=ob1}
C {devices/lab_pin.sym} 5780 550 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 5800 600 0 1 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 5940 550 0 1 {name=l339 lab=obi1}
C {devices/lab_pin.sym} 5880 600 0 0 {name=l340 lab=ob1}
C {devices/lab_pin.sym} 5940 650 0 1 {name=l341 lab=VSS}
C {devices/lab_pin.sym} 5960 600 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 6100 650 0 1 {name=l343 lab=mq1}
C {devices/lab_pin.sym} 6040 600 0 0 {name=l344 lab=oai1}
C {devices/lab_pin.sym} 6100 550 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 6120 600 0 1 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 6260 650 0 1 {name=l347 lab=Q1}
C {devices/lab_pin.sym} 6200 600 0 0 {name=l348 lab=qb1}
C {devices/lab_pin.sym} 6260 550 0 1 {name=l349 lab=mq1}
C {devices/lab_pin.sym} 6280 600 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} 6420 550 0 1 {name=l351 lab=Q1}
C {devices/lab_pin.sym} 6360 600 0 0 {name=l352 lab=oai1}
C {devices/lab_pin.sym} 6420 650 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 6440 600 0 1 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 6580 550 0 1 {name=l355 lab=Q1}
C {devices/lab_pin.sym} 6520 600 0 0 {name=l356 lab=qb1}
C {devices/lab_pin.sym} 6580 650 0 1 {name=l357 lab=VSS}
C {devices/lab_pin.sym} 6600 600 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 6740 650 0 1 {name=l359 lab=mqb1}
C {devices/lab_pin.sym} 6680 600 0 0 {name=l360 lab=obi1}
C {devices/lab_pin.sym} 6740 550 0 1 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 6760 600 0 1 {name=l362 lab=VDD}
C {devices/lab_pin.sym} 6900 650 0 1 {name=l363 lab=qb1}
C {devices/lab_pin.sym} 6840 600 0 0 {name=l364 lab=Q1}
C {devices/lab_pin.sym} 6900 550 0 1 {name=l365 lab=mqb1}
C {devices/lab_pin.sym} 6920 600 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 7060 550 0 1 {name=l367 lab=qb1}
C {devices/lab_pin.sym} 7000 600 0 0 {name=l368 lab=obi1}
C {devices/lab_pin.sym} 7060 650 0 1 {name=l369 lab=VSS}
C {devices/lab_pin.sym} 7080 600 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 7220 550 0 1 {name=l371 lab=qb1}
C {devices/lab_pin.sym} 7160 600 0 0 {name=l372 lab=Q1}
C {devices/lab_pin.sym} 7220 650 0 1 {name=l373 lab=VSS}
C {devices/lab_pin.sym} 7240 600 0 1 {name=l374 lab=VSS}
C {devices/lab_pin.sym} -300 560 0 1 {name=l375 lab=da1}
C {devices/lab_pin.sym} -300 580 0 1 {name=l376 lab=db1}
C {devices/lab_pin.sym} -500 560 0 0 {name=l377 lab=BL1}
C {devices/lab_pin.sym} -500 580 0 0 {name=l378 lab=BLB1}
C {devices/lab_pin.sym} -500 620 0 0 {name=l379 lab=s1}
C {devices/lab_pin.sym} -500 640 0 0 {name=l380 lab=VSS}
C {devices/iopin.sym} -800 -180 0 1 {name=p1 lab=BL0}
C {devices/iopin.sym} -800 -160 0 1 {name=p2 lab=BL1}
C {devices/iopin.sym} -800 -140 0 1 {name=p3 lab=BLB0}
C {devices/iopin.sym} -800 -120 0 1 {name=p4 lab=BLB1}
C {devices/iopin.sym} -800 -100 0 1 {name=p5 lab=D0}
C {devices/iopin.sym} -800 -80 0 1 {name=p6 lab=D1}
C {devices/iopin.sym} -800 -60 0 1 {name=p7 lab=Q0}
C {devices/iopin.sym} -800 -40 0 1 {name=p8 lab=Q1}
C {devices/iopin.sym} -800 -20 0 1 {name=p9 lab=PCH_B}
C {devices/iopin.sym} -800 0 0 1 {name=p10 lab=WE_EN}
C {devices/iopin.sym} -800 20 0 1 {name=p11 lab=SAE}
C {devices/iopin.sym} -800 40 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} -800 60 0 1 {name=p13 lab=VSS}
T {column_io: precharge, keepers, write driver, StrongARM sense amplifier and output latch of 2 columns} -800 -300 0 0 0.4 0.4 {}
T {Written by sustainbitcells/periphery/column.py from its device table; do not edit.} -800 -250 0 0 0.3 0.3 {}
