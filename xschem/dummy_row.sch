v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 1 {name=p1 lab=BL0}
C {devices/iopin.sym} -400 -560 0 1 {name=p2 lab=BL1}
C {devices/iopin.sym} -400 -540 0 1 {name=p3 lab=BL2}
C {devices/iopin.sym} -400 -520 0 1 {name=p4 lab=BL3}
C {devices/iopin.sym} -400 -500 0 1 {name=p5 lab=BL4}
C {devices/iopin.sym} -400 -480 0 1 {name=p6 lab=BL5}
C {devices/iopin.sym} -400 -460 0 1 {name=p7 lab=BL6}
C {devices/iopin.sym} -400 -440 0 1 {name=p8 lab=BL7}
C {devices/iopin.sym} -400 -420 0 1 {name=p9 lab=BL8}
C {devices/iopin.sym} -400 -400 0 1 {name=p10 lab=BL9}
C {devices/iopin.sym} -400 -380 0 1 {name=p11 lab=BL10}
C {devices/iopin.sym} -400 -360 0 1 {name=p12 lab=BL11}
C {devices/iopin.sym} -400 -340 0 1 {name=p13 lab=BL12}
C {devices/iopin.sym} -400 -320 0 1 {name=p14 lab=BL13}
C {devices/iopin.sym} -400 -300 0 1 {name=p15 lab=BL14}
C {devices/iopin.sym} -400 -280 0 1 {name=p16 lab=BL15}
C {devices/iopin.sym} -400 -260 0 1 {name=p17 lab=BLB0}
C {devices/iopin.sym} -400 -240 0 1 {name=p18 lab=BLB1}
C {devices/iopin.sym} -400 -220 0 1 {name=p19 lab=BLB2}
C {devices/iopin.sym} -400 -200 0 1 {name=p20 lab=BLB3}
C {devices/iopin.sym} -400 -180 0 1 {name=p21 lab=BLB4}
C {devices/iopin.sym} -400 -160 0 1 {name=p22 lab=BLB5}
C {devices/iopin.sym} -400 -140 0 1 {name=p23 lab=BLB6}
C {devices/iopin.sym} -400 -120 0 1 {name=p24 lab=BLB7}
C {devices/iopin.sym} -400 -100 0 1 {name=p25 lab=BLB8}
C {devices/iopin.sym} -400 -80 0 1 {name=p26 lab=BLB9}
C {devices/iopin.sym} -400 -60 0 1 {name=p27 lab=BLB10}
C {devices/iopin.sym} -400 -40 0 1 {name=p28 lab=BLB11}
C {devices/iopin.sym} -400 -20 0 1 {name=p29 lab=BLB12}
C {devices/iopin.sym} -400 0 0 1 {name=p30 lab=BLB13}
C {devices/iopin.sym} -400 20 0 1 {name=p31 lab=BLB14}
C {devices/iopin.sym} -400 40 0 1 {name=p32 lab=BLB15}
C {devices/iopin.sym} -400 60 0 1 {name=p33 lab=RBL}
C {devices/iopin.sym} -400 80 0 1 {name=p34 lab=RBLB}
C {devices/iopin.sym} -400 100 0 1 {name=p35 lab=VDD}
C {devices/iopin.sym} -400 120 0 1 {name=p36 lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xdt_l0}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l2 lab=RBL}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 100 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=VDD}
C {bitcell.sym} 300 0 0 0 {name=xdt_l1}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l10 lab=RBL}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l11 lab=RBL}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 200 40 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 200 80 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 400 40 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 400 80 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=l18 lab=VDD}
C {bitcell.sym} 600 0 0 0 {name=xdt_l2}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l19 lab=RBL}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l20 lab=RBL}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 500 40 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 500 80 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 40 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 700 80 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l27 lab=VDD}
C {bitcell.sym} 900 0 0 0 {name=xdt_r}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l28 lab=RBL}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l29 lab=RBLB}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 800 40 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 800 80 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l36 lab=VDD}
C {bitcell.sym} 1200 0 0 0 {name=xdt_0}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l37 lab=BL0}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l38 lab=BLB0}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l45 lab=VDD}
C {bitcell.sym} 1500 0 0 0 {name=xdt_1}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l46 lab=BL1}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l47 lab=BLB1}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l54 lab=VDD}
C {bitcell.sym} 1800 0 0 0 {name=xdt_2}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l55 lab=BL2}
C {devices/lab_pin.sym} 1900 -80 0 1 {name=l56 lab=BLB2}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1900 80 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l63 lab=VDD}
C {bitcell.sym} 2100 0 0 0 {name=xdt_3}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l64 lab=BL3}
C {devices/lab_pin.sym} 2200 -80 0 1 {name=l65 lab=BLB3}
C {devices/lab_pin.sym} 2000 -40 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2200 40 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2200 80 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l72 lab=VDD}
C {bitcell.sym} 2400 0 0 0 {name=xdt_4}
C {devices/lab_pin.sym} 2300 -80 0 0 {name=l73 lab=BL4}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=l74 lab=BLB4}
C {devices/lab_pin.sym} 2300 -40 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2300 40 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2500 40 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2500 80 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l81 lab=VDD}
C {bitcell.sym} 2700 0 0 0 {name=xdt_5}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=l82 lab=BL5}
C {devices/lab_pin.sym} 2800 -80 0 1 {name=l83 lab=BLB5}
C {devices/lab_pin.sym} 2600 -40 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2600 40 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2600 80 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2800 40 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2800 80 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2600 0 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2800 0 0 1 {name=l90 lab=VDD}
C {bitcell.sym} 3000 0 0 0 {name=xdt_6}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l91 lab=BL6}
C {devices/lab_pin.sym} 3100 -80 0 1 {name=l92 lab=BLB6}
C {devices/lab_pin.sym} 2900 -40 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2900 40 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2900 80 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 3100 80 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l99 lab=VDD}
C {bitcell.sym} 3300 0 0 0 {name=xdt_7}
C {devices/lab_pin.sym} 3200 -80 0 0 {name=l100 lab=BL7}
C {devices/lab_pin.sym} 3400 -80 0 1 {name=l101 lab=BLB7}
C {devices/lab_pin.sym} 3200 -40 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 3200 40 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 3200 80 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 3400 40 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 3400 80 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l108 lab=VDD}
C {bitcell.sym} 3600 0 0 0 {name=xdt_8}
C {devices/lab_pin.sym} 3500 -80 0 0 {name=l109 lab=BL8}
C {devices/lab_pin.sym} 3700 -80 0 1 {name=l110 lab=BLB8}
C {devices/lab_pin.sym} 3500 -40 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3500 40 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 3500 80 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 3700 40 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 3700 80 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l117 lab=VDD}
C {bitcell.sym} 3900 0 0 0 {name=xdt_9}
C {devices/lab_pin.sym} 3800 -80 0 0 {name=l118 lab=BL9}
C {devices/lab_pin.sym} 4000 -80 0 1 {name=l119 lab=BLB9}
C {devices/lab_pin.sym} 3800 -40 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 3800 40 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 3800 80 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 4000 40 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 4000 80 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 4000 0 0 1 {name=l126 lab=VDD}
C {bitcell.sym} 4200 0 0 0 {name=xdt_10}
C {devices/lab_pin.sym} 4100 -80 0 0 {name=l127 lab=BL10}
C {devices/lab_pin.sym} 4300 -80 0 1 {name=l128 lab=BLB10}
C {devices/lab_pin.sym} 4100 -40 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 4100 40 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 4100 80 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 4300 40 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 4300 80 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 4300 0 0 1 {name=l135 lab=VDD}
C {bitcell.sym} 4500 0 0 0 {name=xdt_11}
C {devices/lab_pin.sym} 4400 -80 0 0 {name=l136 lab=BL11}
C {devices/lab_pin.sym} 4600 -80 0 1 {name=l137 lab=BLB11}
C {devices/lab_pin.sym} 4400 -40 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 4400 40 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 4400 80 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 4600 40 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 4600 80 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 4400 0 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4600 0 0 1 {name=l144 lab=VDD}
C {bitcell.sym} 4800 0 0 0 {name=xdt_12}
C {devices/lab_pin.sym} 4700 -80 0 0 {name=l145 lab=BL12}
C {devices/lab_pin.sym} 4900 -80 0 1 {name=l146 lab=BLB12}
C {devices/lab_pin.sym} 4700 -40 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 4700 40 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 4700 80 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 4900 40 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 4900 80 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 4700 0 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 4900 0 0 1 {name=l153 lab=VDD}
C {bitcell.sym} 5100 0 0 0 {name=xdt_13}
C {devices/lab_pin.sym} 5000 -80 0 0 {name=l154 lab=BL13}
C {devices/lab_pin.sym} 5200 -80 0 1 {name=l155 lab=BLB13}
C {devices/lab_pin.sym} 5000 -40 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 5000 40 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 5000 80 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 5200 40 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 5200 80 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 5200 0 0 1 {name=l162 lab=VDD}
C {bitcell.sym} 5400 0 0 0 {name=xdt_14}
C {devices/lab_pin.sym} 5300 -80 0 0 {name=l163 lab=BL14}
C {devices/lab_pin.sym} 5500 -80 0 1 {name=l164 lab=BLB14}
C {devices/lab_pin.sym} 5300 -40 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 5300 40 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 5300 80 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 5500 40 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 5500 80 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 5300 0 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 5500 0 0 1 {name=l171 lab=VDD}
C {bitcell.sym} 5700 0 0 0 {name=xdt_15}
C {devices/lab_pin.sym} 5600 -80 0 0 {name=l172 lab=BL15}
C {devices/lab_pin.sym} 5800 -80 0 1 {name=l173 lab=BLB15}
C {devices/lab_pin.sym} 5600 -40 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 5600 40 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 5600 80 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 5800 40 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 5800 80 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 5600 0 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 5800 0 0 1 {name=l180 lab=VDD}
T {dummy_row} 0 -800 0 0 0.6 0.6 {}
T {Written by sustainbitcells/array.py from bitcell.sym; do not edit.} 0 -740 0 0 0.3 0.3 {}
