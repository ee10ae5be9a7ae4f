v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 1 {name=p1 lab=WL0}
C {devices/iopin.sym} -400 -560 0 1 {name=p2 lab=WL1}
C {devices/iopin.sym} -400 -540 0 1 {name=p3 lab=WL2}
C {devices/iopin.sym} -400 -520 0 1 {name=p4 lab=WL3}
C {devices/iopin.sym} -400 -500 0 1 {name=p5 lab=WL4}
C {devices/iopin.sym} -400 -480 0 1 {name=p6 lab=WL5}
C {devices/iopin.sym} -400 -460 0 1 {name=p7 lab=WL6}
C {devices/iopin.sym} -400 -440 0 1 {name=p8 lab=WL7}
C {devices/iopin.sym} -400 -420 0 1 {name=p9 lab=WL8}
C {devices/iopin.sym} -400 -400 0 1 {name=p10 lab=WL9}
C {devices/iopin.sym} -400 -380 0 1 {name=p11 lab=WL10}
C {devices/iopin.sym} -400 -360 0 1 {name=p12 lab=WL11}
C {devices/iopin.sym} -400 -340 0 1 {name=p13 lab=WL12}
C {devices/iopin.sym} -400 -320 0 1 {name=p14 lab=WL13}
C {devices/iopin.sym} -400 -300 0 1 {name=p15 lab=WL14}
C {devices/iopin.sym} -400 -280 0 1 {name=p16 lab=WL15}
C {devices/iopin.sym} -400 -260 0 1 {name=p17 lab=BL0}
C {devices/iopin.sym} -400 -240 0 1 {name=p18 lab=BLB0}
C {devices/iopin.sym} -400 -220 0 1 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 -200 0 1 {name=p20 lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xdb_0}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l2 lab=BLB0}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 100 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=VDD}
C {bitcell.sym} 0 300 0 0 {name=xr0_0}
C {devices/lab_pin.sym} -100 220 0 0 {name=l10 lab=BL0}
C {devices/lab_pin.sym} 100 220 0 1 {name=l11 lab=BLB0}
C {devices/lab_pin.sym} -100 260 0 0 {name=l12 lab=WL0}
C {devices/lab_pin.sym} -100 340 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -100 380 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 100 340 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 100 380 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -100 300 0 0 {name=l17 lab=q0_0}
C {devices/lab_pin.sym} 100 300 0 1 {name=l18 lab=qb0_0}
C {bitcell.sym} 0 600 0 0 {name=xr1_0}
C {devices/lab_pin.sym} -100 520 0 0 {name=l19 lab=BL0}
C {devices/lab_pin.sym} 100 520 0 1 {name=l20 lab=BLB0}
C {devices/lab_pin.sym} -100 560 0 0 {name=l21 lab=WL1}
C {devices/lab_pin.sym} -100 640 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -100 680 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 100 640 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 100 680 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -100 600 0 0 {name=l26 lab=q1_0}
C {devices/lab_pin.sym} 100 600 0 1 {name=l27 lab=qb1_0}
C {bitcell.sym} 0 900 0 0 {name=xr2_0}
C {devices/lab_pin.sym} -100 820 0 0 {name=l28 lab=BL0}
C {devices/lab_pin.sym} 100 820 0 1 {name=l29 lab=BLB0}
C {devices/lab_pin.sym} -100 860 0 0 {name=l30 lab=WL2}
C {devices/lab_pin.sym} -100 940 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -100 980 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 100 940 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 100 980 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -100 900 0 0 {name=l35 lab=q2_0}
C {devices/lab_pin.sym} 100 900 0 1 {name=l36 lab=qb2_0}
C {bitcell.sym} 0 1200 0 0 {name=xr3_0}
C {devices/lab_pin.sym} -100 1120 0 0 {name=l37 lab=BL0}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l38 lab=BLB0}
C {devices/lab_pin.sym} -100 1160 0 0 {name=l39 lab=WL3}
C {devices/lab_pin.sym} -100 1240 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -100 1280 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 100 1240 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 100 1280 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l44 lab=q3_0}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l45 lab=qb3_0}
C {bitcell.sym} 0 1500 0 0 {name=xr4_0}
C {devices/lab_pin.sym} -100 1420 0 0 {name=l46 lab=BL0}
C {devices/lab_pin.sym} 100 1420 0 1 {name=l47 lab=BLB0}
C {devices/lab_pin.sym} -100 1460 0 0 {name=l48 lab=WL4}
C {devices/lab_pin.sym} -100 1540 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -100 1580 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 100 1540 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 100 1580 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l53 lab=q4_0}
C {devices/lab_pin.sym} 100 1500 0 1 {name=l54 lab=qb4_0}
C {bitcell.sym} 0 1800 0 0 {name=xr5_0}
C {devices/lab_pin.sym} -100 1720 0 0 {name=l55 lab=BL0}
C {devices/lab_pin.sym} 100 1720 0 1 {name=l56 lab=BLB0}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l57 lab=WL5}
C {devices/lab_pin.sym} -100 1840 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -100 1880 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 100 1840 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 100 1880 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l62 lab=q5_0}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l63 lab=qb5_0}
C {bitcell.sym} 0 2100 0 0 {name=xr6_0}
C {devices/lab_pin.sym} -100 2020 0 0 {name=l64 lab=BL0}
C {devices/lab_pin.sym} 100 2020 0 1 {name=l65 lab=BLB0}
C {devices/lab_pin.sym} -100 2060 0 0 {name=l66 lab=WL6}
C {devices/lab_pin.sym} -100 2140 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -100 2180 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 100 2140 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 100 2180 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -100 2100 0 0 {name=l71 lab=q6_0}
C {devices/lab_pin.sym} 100 2100 0 1 {name=l72 lab=qb6_0}
C {bitcell.sym} 0 2400 0 0 {name=xr7_0}
C {devices/lab_pin.sym} -100 2320 0 0 {name=l73 lab=BL0}
C {devices/lab_pin.sym} 100 2320 0 1 {name=l74 lab=BLB0}
C {devices/lab_pin.sym} -100 2360 0 0 {name=l75 lab=WL7}
C {devices/lab_pin.sym} -100 2440 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -100 2480 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 100 2440 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 100 2480 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -100 2400 0 0 {name=l80 lab=q7_0}
C {devices/lab_pin.sym} 100 2400 0 1 {name=l81 lab=qb7_0}
C {bitcell.sym} 0 2700 0 0 {name=xr8_0}
C {devices/lab_pin.sym} -100 2620 0 0 {name=l82 lab=BL0}
C {devices/lab_pin.sym} 100 2620 0 1 {name=l83 lab=BLB0}
C {devices/lab_pin.sym} -100 2660 0 0 {name=l84 lab=WL8}
C {devices/lab_pin.sym} -100 2740 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -100 2780 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 100 2740 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 100 2780 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} -100 2700 0 0 {name=l89 lab=q8_0}
C {devices/lab_pin.sym} 100 2700 0 1 {name=l90 lab=qb8_0}
C {bitcell.sym} 0 3000 0 0 {name=xr9_0}
C {devices/lab_pin.sym} -100 2920 0 0 {name=l91 lab=BL0}
C {devices/lab_pin.sym} 100 2920 0 1 {name=l92 lab=BLB0}
C {devices/lab_pin.sym} -100 2960 0 0 {name=l93 lab=WL9}
C {devices/lab_pin.sym} -100 3040 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} -100 3080 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 100 3040 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 100 3080 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} -100 3000 0 0 {name=l98 lab=q9_0}
C {devices/lab_pin.sym} 100 3000 0 1 {name=l99 lab=qb9_0}
C {bitcell.sym} 0 3300 0 0 {name=xr10_0}
C {devices/lab_pin.sym} -100 3220 0 0 {name=l100 lab=BL0}
C {devices/lab_pin.sym} 100 3220 0 1 {name=l101 lab=BLB0}
C {devices/lab_pin.sym} -100 3260 0 0 {name=l102 lab=WL10}
C {devices/lab_pin.sym} -100 3340 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} -100 3380 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 100 3340 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 100 3380 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -100 3300 0 0 {name=l107 lab=q10_0}
C {devices/lab_pin.sym} 100 3300 0 1 {name=l108 lab=qb10_0}
C {bitcell.sym} 0 3600 0 0 {name=xr11_0}
C {devices/lab_pin.sym} -100 3520 0 0 {name=l109 lab=BL0}
C {devices/lab_pin.sym} 100 3520 0 1 {name=l110 lab=BLB0}
C {devices/lab_pin.sym} -100 3560 0 0 {name=l111 lab=WL11}
C {devices/lab_pin.sym} -100 3640 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} -100 3680 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 100 3640 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 100 3680 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} -100 3600 0 0 {name=l116 lab=q11_0}
C {devices/lab_pin.sym} 100 3600 0 1 {name=l117 lab=qb11_0}
C {bitcell.sym} 0 3900 0 0 {name=xr12_0}
C {devices/lab_pin.sym} -100 3820 0 0 {name=l118 lab=BL0}
C {devices/lab_pin.sym} 100 3820 0 1 {name=l119 lab=BLB0}
C {devices/lab_pin.sym} -100 3860 0 0 {name=l120 lab=WL12}
C {devices/lab_pin.sym} -100 3940 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -100 3980 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 100 3940 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 100 3980 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} -100 3900 0 0 {name=l125 lab=q12_0}
C {devices/lab_pin.sym} 100 3900 0 1 {name=l126 lab=qb12_0}
C {bitcell.sym} 0 4200 0 0 {name=xr13_0}
C {devices/lab_pin.sym} -100 4120 0 0 {name=l127 lab=BL0}
C {devices/lab_pin.sym} 100 4120 0 1 {name=l128 lab=BLB0}
C {devices/lab_pin.sym} -100 4160 0 0 {name=l129 lab=WL13}
C {devices/lab_pin.sym} -100 4240 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} -100 4280 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 100 4240 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 100 4280 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} -100 4200 0 0 {name=l134 lab=q13_0}
C {devices/lab_pin.sym} 100 4200 0 1 {name=l135 lab=qb13_0}
C {bitcell.sym} 0 4500 0 0 {name=xr14_0}
C {devices/lab_pin.sym} -100 4420 0 0 {name=l136 lab=BL0}
C {devices/lab_pin.sym} 100 4420 0 1 {name=l137 lab=BLB0}
C {devices/lab_pin.sym} -100 4460 0 0 {name=l138 lab=WL14}
C {devices/lab_pin.sym} -100 4540 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} -100 4580 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 100 4540 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 100 4580 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -100 4500 0 0 {name=l143 lab=q14_0}
C {devices/lab_pin.sym} 100 4500 0 1 {name=l144 lab=qb14_0}
C {bitcell.sym} 0 4800 0 0 {name=xr15_0}
C {devices/lab_pin.sym} -100 4720 0 0 {name=l145 lab=BL0}
C {devices/lab_pin.sym} 100 4720 0 1 {name=l146 lab=BLB0}
C {devices/lab_pin.sym} -100 4760 0 0 {name=l147 lab=WL15}
C {devices/lab_pin.sym} -100 4840 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} -100 4880 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 100 4840 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 100 4880 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} -100 4800 0 0 {name=l152 lab=q15_0}
C {devices/lab_pin.sym} 100 4800 0 1 {name=l153 lab=qb15_0}
C {bitcell.sym} 0 5100 0 0 {name=xdt_0}
C {devices/lab_pin.sym} -100 5020 0 0 {name=l154 lab=BL0}
C {devices/lab_pin.sym} 100 5020 0 1 {name=l155 lab=BLB0}
C {devices/lab_pin.sym} -100 5060 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} -100 5140 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} -100 5180 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 100 5140 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 100 5180 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} -100 5100 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 100 5100 0 1 {name=l162 lab=VDD}
T {array_column} 0 -800 0 0 0.6 0.6 {}
T {Written by sustainbitcells/array.py from bitcell.sym; do not edit.} 0 -740 0 0 0.3 0.3 {}
