v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {column_pair_array.sym} 0 0 0 0 {name=XARRAY}
C {column_io.sym} 0 800 0 0 {name=XSLICE0}
C {column_io.sym} 400 800 0 0 {name=XSLICE1}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l1 lab=WL0}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l2 lab=WL1}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 lab=WL2}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l4 lab=WL3}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l5 lab=WL4}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l6 lab=WL5}
C {devices/lab_pin.sym} -100 0 0 0 {name=l7 lab=WL6}
C {devices/lab_pin.sym} -100 20 0 0 {name=l8 lab=WL7}
C {devices/lab_pin.sym} -100 40 0 0 {name=l9 lab=WL8}
C {devices/lab_pin.sym} -100 60 0 0 {name=l10 lab=WL9}
C {devices/lab_pin.sym} -100 80 0 0 {name=l11 lab=WL10}
C {devices/lab_pin.sym} -100 100 0 0 {name=l12 lab=WL11}
C {devices/lab_pin.sym} -100 120 0 0 {name=l13 lab=WL12}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l14 lab=WL13}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l15 lab=WL14}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l16 lab=WL15}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l17 lab=BL6}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l18 lab=BL7}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l19 lab=BL8}
C {devices/lab_pin.sym} 100 0 0 1 {name=l20 lab=BL9}
C {devices/lab_pin.sym} 100 20 0 1 {name=l21 lab=BLB6}
C {devices/lab_pin.sym} 100 40 0 1 {name=l22 lab=BLB7}
C {devices/lab_pin.sym} 100 60 0 1 {name=l23 lab=BLB8}
C {devices/lab_pin.sym} 100 80 0 1 {name=l24 lab=BLB9}
C {devices/lab_pin.sym} 100 100 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 100 120 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -100 740 0 0 {name=l27 lab=BL6}
C {devices/lab_pin.sym} -100 760 0 0 {name=l28 lab=BL7}
C {devices/lab_pin.sym} -100 780 0 0 {name=l29 lab=BLB6}
C {devices/lab_pin.sym} -100 800 0 0 {name=l30 lab=BLB7}
C {devices/lab_pin.sym} -100 820 0 0 {name=l31 lab=D6}
C {devices/lab_pin.sym} -100 840 0 0 {name=l32 lab=D7}
C {devices/lab_pin.sym} -100 860 0 0 {name=l33 lab=Q6}
C {devices/lab_pin.sym} 100 750 0 1 {name=l34 lab=Q7}
C {devices/lab_pin.sym} 100 770 0 1 {name=l35 lab=PCH_B}
C {devices/lab_pin.sym} 100 790 0 1 {name=l36 lab=WE_EN}
C {devices/lab_pin.sym} 100 810 0 1 {name=l37 lab=SAE}
C {devices/lab_pin.sym} 100 830 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 100 850 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 300 740 0 0 {name=l40 lab=BL8}
C {devices/lab_pin.sym} 300 760 0 0 {name=l41 lab=BL9}
C {devices/lab_pin.sym} 300 780 0 0 {name=l42 lab=BLB8}
C {devices/lab_pin.sym} 300 800 0 0 {name=l43 lab=BLB9}
C {devices/lab_pin.sym} 300 820 0 0 {name=l44 lab=D8}
C {devices/lab_pin.sym} 300 840 0 0 {name=l45 lab=D9}
C {devices/lab_pin.sym} 300 860 0 0 {name=l46 lab=Q8}
C {devices/lab_pin.sym} 500 750 0 1 {name=l47 lab=Q9}
C {devices/lab_pin.sym} 500 770 0 1 {name=l48 lab=PCH_B}
C {devices/lab_pin.sym} 500 790 0 1 {name=l49 lab=WE_EN}
C {devices/lab_pin.sym} 500 810 0 1 {name=l50 lab=SAE}
C {devices/lab_pin.sym} 500 830 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 500 850 0 1 {name=l52 lab=VSS}
C {devices/iopin.sym} -600 -380 0 1 {name=p1 lab=WL0}
C {devices/iopin.sym} -600 -360 0 1 {name=p2 lab=WL1}
C {devices/iopin.sym} -600 -340 0 1 {name=p3 lab=WL2}
C {devices/iopin.sym} -600 -320 0 1 {name=p4 lab=WL3}
C {devices/iopin.sym} -600 -300 0 1 {name=p5 lab=WL4}
C {devices/iopin.sym} -600 -280 0 1 {name=p6 lab=WL5}
C {devices/iopin.sym} -600 -260 0 1 {name=p7 lab=WL6}
C {devices/iopin.sym} -600 -240 0 1 {name=p8 lab=WL7}
C {devices/iopin.sym} -600 -220 0 1 {name=p9 lab=WL8}
C {devices/iopin.sym} -600 -200 0 1 {name=p10 lab=WL9}
C {devices/iopin.sym} -600 -180 0 1 {name=p11 lab=WL10}
C {devices/iopin.sym} -600 -160 0 1 {name=p12 lab=WL11}
C {devices/iopin.sym} -600 -140 0 1 {name=p13 lab=WL12}
C {devices/iopin.sym} -600 -120 0 1 {name=p14 lab=WL13}
C {devices/iopin.sym} -600 -100 0 1 {name=p15 lab=WL14}
C {devices/iopin.sym} -600 -80 0 1 {name=p16 lab=WL15}
C {devices/iopin.sym} -600 -60 0 1 {name=p17 lab=D6}
C {devices/iopin.sym} -600 -40 0 1 {name=p18 lab=D7}
C {devices/iopin.sym} -600 -20 0 1 {name=p19 lab=D8}
C {devices/iopin.sym} -600 0 0 1 {name=p20 lab=D9}
C {devices/iopin.sym} -600 20 0 1 {name=p21 lab=Q6}
C {devices/iopin.sym} -600 40 0 1 {name=p22 lab=Q7}
C {devices/iopin.sym} -600 60 0 1 {name=p23 lab=Q8}
C {devices/iopin.sym} -600 80 0 1 {name=p24 lab=Q9}
C {devices/iopin.sym} -600 100 0 1 {name=p25 lab=PCH_B}
C {devices/iopin.sym} -600 120 0 1 {name=p26 lab=WE_EN}
C {devices/iopin.sym} -600 140 0 1 {name=p27 lab=SAE}
C {devices/iopin.sym} -600 160 0 1 {name=p28 lab=VDD}
C {devices/iopin.sym} -600 180 0 1 {name=p29 lab=VSS}
T {column_pair: columns 6 to 9 of the block with their slices} -600 -500 0 0 0.4 0.4 {}
T {Written by sustainbitcells/periphery/column.py from the array generator; do not edit.} -600 -450 0 0 0.3 0.3 {}
