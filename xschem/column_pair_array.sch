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
C {devices/iopin.sym} -400 -260 0 1 {name=p17 lab=BL6}
C {devices/iopin.sym} -400 -240 0 1 {name=p18 lab=BL7}
C {devices/iopin.sym} -400 -220 0 1 {name=p19 lab=BL8}
C {devices/iopin.sym} -400 -200 0 1 {name=p20 lab=BL9}
C {devices/iopin.sym} -400 -180 0 1 {name=p21 lab=BLB6}
C {devices/iopin.sym} -400 -160 0 1 {name=p22 lab=BLB7}
C {devices/iopin.sym} -400 -140 0 1 {name=p23 lab=BLB8}
C {devices/iopin.sym} -400 -120 0 1 {name=p24 lab=BLB9}
C {devices/iopin.sym} -400 -100 0 1 {name=p25 lab=VDD}
C {devices/iopin.sym} -400 -80 0 1 {name=p26 lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xdb_6}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 lab=BL6}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l2 lab=BLB6}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 100 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=VDD}
C {bitcell.sym} 300 0 0 0 {name=xdb_7}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l10 lab=BL7}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l11 lab=BLB7}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 200 40 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 200 80 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 400 40 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 400 80 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=l18 lab=VDD}
C {bitcell.sym} 600 0 0 0 {name=xdb_8}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l19 lab=BL8}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l20 lab=BLB8}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 500 40 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 500 80 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 40 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 700 80 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l27 lab=VDD}
C {bitcell.sym} 900 0 0 0 {name=xdb_9}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l28 lab=BL9}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l29 lab=BLB9}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 800 40 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 800 80 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l36 lab=VDD}
C {bitcell.sym} 0 300 0 0 {name=xr0_6}
C {devices/lab_pin.sym} -100 220 0 0 {name=l37 lab=BL6}
C {devices/lab_pin.sym} 100 220 0 1 {name=l38 lab=BLB6}
C {devices/lab_pin.sym} -100 260 0 0 {name=l39 lab=WL0}
C {devices/lab_pin.sym} -100 340 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -100 380 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 100 340 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 100 380 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -100 300 0 0 {name=l44 lab=q0_6}
C {devices/lab_pin.sym} 100 300 0 1 {name=l45 lab=qb0_6}
C {bitcell.sym} 300 300 0 0 {name=xr0_7}
C {devices/lab_pin.sym} 200 220 0 0 {name=l46 lab=BL7}
C {devices/lab_pin.sym} 400 220 0 1 {name=l47 lab=BLB7}
C {devices/lab_pin.sym} 200 260 0 0 {name=l48 lab=WL0}
C {devices/lab_pin.sym} 200 340 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 200 380 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 400 340 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 400 380 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 200 300 0 0 {name=l53 lab=q0_7}
C {devices/lab_pin.sym} 400 300 0 1 {name=l54 lab=qb0_7}
C {bitcell.sym} 600 300 0 0 {name=xr0_8}
C {devices/lab_pin.sym} 500 220 0 0 {name=l55 lab=BL8}
C {devices/lab_pin.sym} 700 220 0 1 {name=l56 lab=BLB8}
C {devices/lab_pin.sym} 500 260 0 0 {name=l57 lab=WL0}
C {devices/lab_pin.sym} 500 340 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 500 380 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 700 340 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 700 380 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 0 {name=l62 lab=q0_8}
C {devices/lab_pin.sym} 700 300 0 1 {name=l63 lab=qb0_8}
C {bitcell.sym} 900 300 0 0 {name=xr0_9}
C {devices/lab_pin.sym} 800 220 0 0 {name=l64 lab=BL9}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l65 lab=BLB9}
C {devices/lab_pin.sym} 800 260 0 0 {name=l66 lab=WL0}
C {devices/lab_pin.sym} 800 340 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 800 380 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1000 340 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 800 300 0 0 {name=l71 lab=q0_9}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l72 lab=qb0_9}
C {bitcell.sym} 0 600 0 0 {name=xr1_6}
C {devices/lab_pin.sym} -100 520 0 0 {name=l73 lab=BL6}
C {devices/lab_pin.sym} 100 520 0 1 {name=l74 lab=BLB6}
C {devices/lab_pin.sym} -100 560 0 0 {name=l75 lab=WL1}
C {devices/lab_pin.sym} -100 640 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -100 680 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 100 640 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 100 680 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -100 600 0 0 {name=l80 lab=q1_6}
C {devices/lab_pin.sym} 100 600 0 1 {name=l81 lab=qb1_6}
C {bitcell.sym} 300 600 0 0 {name=xr1_7}
C {devices/lab_pin.sym} 200 520 0 0 {name=l82 lab=BL7}
C {devices/lab_pin.sym} 400 520 0 1 {name=l83 lab=BLB7}
C {devices/lab_pin.sym} 200 560 0 0 {name=l84 lab=WL1}
C {devices/lab_pin.sym} 200 640 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 200 680 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 400 640 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 400 680 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 200 600 0 0 {name=l89 lab=q1_7}
C {devices/lab_pin.sym} 400 600 0 1 {name=l90 lab=qb1_7}
C {bitcell.sym} 600 600 0 0 {name=xr1_8}
C {devices/lab_pin.sym} 500 520 0 0 {name=l91 lab=BL8}
C {devices/lab_pin.sym} 700 520 0 1 {name=l92 lab=BLB8}
C {devices/lab_pin.sym} 500 560 0 0 {name=l93 lab=WL1}
C {devices/lab_pin.sym} 500 640 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 500 680 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 700 640 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 700 680 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l98 lab=q1_8}
C {devices/lab_pin.sym} 700 600 0 1 {name=l99 lab=qb1_8}
C {bitcell.sym} 900 600 0 0 {name=xr1_9}
C {devices/lab_pin.sym} 800 520 0 0 {name=l100 lab=BL9}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l101 lab=BLB9}
C {devices/lab_pin.sym} 800 560 0 0 {name=l102 lab=WL1}
C {devices/lab_pin.sym} 800 640 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 800 680 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1000 680 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 800 600 0 0 {name=l107 lab=q1_9}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l108 lab=qb1_9}
C {bitcell.sym} 0 900 0 0 {name=xr2_6}
C {devices/lab_pin.sym} -100 820 0 0 {name=l109 lab=BL6}
C {devices/lab_pin.sym} 100 820 0 1 {name=l110 lab=BLB6}
C {devices/lab_pin.sym} -100 860 0 0 {name=l111 lab=WL2}
C {devices/lab_pin.sym} -100 940 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} -100 980 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 100 940 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 100 980 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} -100 900 0 0 {name=l116 lab=q2_6}
C {devices/lab_pin.sym} 100 900 0 1 {name=l117 lab=qb2_6}
C {bitcell.sym} 300 900 0 0 {name=xr2_7}
C {devices/lab_pin.sym} 200 820 0 0 {name=l118 lab=BL7}
C {devices/lab_pin.sym} 400 820 0 1 {name=l119 lab=BLB7}
C {devices/lab_pin.sym} 200 860 0 0 {name=l120 lab=WL2}
C {devices/lab_pin.sym} 200 940 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 200 980 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 400 940 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 400 980 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 200 900 0 0 {name=l125 lab=q2_7}
C {devices/lab_pin.sym} 400 900 0 1 {name=l126 lab=qb2_7}
C {bitcell.sym} 600 900 0 0 {name=xr2_8}
C {devices/lab_pin.sym} 500 820 0 0 {name=l127 lab=BL8}
C {devices/lab_pin.sym} 700 820 0 1 {name=l128 lab=BLB8}
C {devices/lab_pin.sym} 500 860 0 0 {name=l129 lab=WL2}
C {devices/lab_pin.sym} 500 940 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 500 980 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 700 940 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 700 980 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 500 900 0 0 {name=l134 lab=q2_8}
C {devices/lab_pin.sym} 700 900 0 1 {name=l135 lab=qb2_8}
C {bitcell.sym} 900 900 0 0 {name=xr2_9}
C {devices/lab_pin.sym} 800 820 0 0 {name=l136 lab=BL9}
C {devices/lab_pin.sym} 1000 820 0 1 {name=l137 lab=BLB9}
C {devices/lab_pin.sym} 800 860 0 0 {name=l138 lab=WL2}
C {devices/lab_pin.sym} 800 940 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 800 980 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1000 940 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1000 980 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 800 900 0 0 {name=l143 lab=q2_9}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l144 lab=qb2_9}
C {bitcell.sym} 0 1200 0 0 {name=xr3_6}
C {devices/lab_pin.sym} -100 1120 0 0 {name=l145 lab=BL6}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l146 lab=BLB6}
C {devices/lab_pin.sym} -100 1160 0 0 {name=l147 lab=WL3}
C {devices/lab_pin.sym} -100 1240 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} -100 1280 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 100 1240 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 100 1280 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l152 lab=q3_6}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l153 lab=qb3_6}
C {bitcell.sym} 300 1200 0 0 {name=xr3_7}
C {devices/lab_pin.sym} 200 1120 0 0 {name=l154 lab=BL7}
C {devices/lab_pin.sym} 400 1120 0 1 {name=l155 lab=BLB7}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l156 lab=WL3}
C {devices/lab_pin.sym} 200 1240 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 400 1240 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l161 lab=q3_7}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l162 lab=qb3_7}
C {bitcell.sym} 600 1200 0 0 {name=xr3_8}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l163 lab=BL8}
C {devices/lab_pin.sym} 700 1120 0 1 {name=l164 lab=BLB8}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l165 lab=WL3}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 700 1240 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 700 1280 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l170 lab=q3_8}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l171 lab=qb3_8}
C {bitcell.sym} 900 1200 0 0 {name=xr3_9}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l172 lab=BL9}
C {devices/lab_pin.sym} 1000 1120 0 1 {name=l173 lab=BLB9}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l174 lab=WL3}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1000 1240 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1000 1280 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l179 lab=q3_9}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l180 lab=qb3_9}
C {bitcell.sym} 0 1500 0 0 {name=xr4_6}
C {devices/lab_pin.sym} -100 1420 0 0 {name=l181 lab=BL6}
C {devices/lab_pin.sym} 100 1420 0 1 {name=l182 lab=BLB6}
C {devices/lab_pin.sym} -100 1460 0 0 {name=l183 lab=WL4}
C {devices/lab_pin.sym} -100 1540 0 0 {name=l184 lab=VDD}
C {devices/lab_pin.sym} -100 1580 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 100 1540 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 100 1580 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l188 lab=q4_6}
C {devices/lab_pin.sym} 100 1500 0 1 {name=l189 lab=qb4_6}
C {bitcell.sym} 300 1500 0 0 {name=xr4_7}
C {devices/lab_pin.sym} 200 1420 0 0 {name=l190 lab=BL7}
C {devices/lab_pin.sym} 400 1420 0 1 {name=l191 lab=BLB7}
C {devices/lab_pin.sym} 200 1460 0 0 {name=l192 lab=WL4}
C {devices/lab_pin.sym} 200 1540 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 200 1580 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 400 1580 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 200 1500 0 0 {name=l197 lab=q4_7}
C {devices/lab_pin.sym} 400 1500 0 1 {name=l198 lab=qb4_7}
C {bitcell.sym} 600 1500 0 0 {name=xr4_8}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l199 lab=BL8}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l200 lab=BLB8}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l201 lab=WL4}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 700 1580 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l206 lab=q4_8}
C {devices/lab_pin.sym} 700 1500 0 1 {name=l207 lab=qb4_8}
C {bitcell.sym} 900 1500 0 0 {name=xr4_9}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l208 lab=BL9}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=l209 lab=BLB9}
C {devices/lab_pin.sym} 800 1460 0 0 {name=l210 lab=WL4}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 800 1580 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 1000 1540 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1000 1580 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l215 lab=q4_9}
C {devices/lab_pin.sym} 1000 1500 0 1 {name=l216 lab=qb4_9}
C {bitcell.sym} 0 1800 0 0 {name=xr5_6}
C {devices/lab_pin.sym} -100 1720 0 0 {name=l217 lab=BL6}
C {devices/lab_pin.sym} 100 1720 0 1 {name=l218 lab=BLB6}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l219 lab=WL5}
C {devices/lab_pin.sym} -100 1840 0 0 {name=l220 lab=VDD}
C {devices/lab_pin.sym} -100 1880 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 100 1840 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 100 1880 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l224 lab=q5_6}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l225 lab=qb5_6}
C {bitcell.sym} 300 1800 0 0 {name=xr5_7}
C {devices/lab_pin.sym} 200 1720 0 0 {name=l226 lab=BL7}
C {devices/lab_pin.sym} 400 1720 0 1 {name=l227 lab=BLB7}
C {devices/lab_pin.sym} 200 1760 0 0 {name=l228 lab=WL5}
C {devices/lab_pin.sym} 200 1840 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 200 1880 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 400 1840 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 400 1880 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 200 1800 0 0 {name=l233 lab=q5_7}
C {devices/lab_pin.sym} 400 1800 0 1 {name=l234 lab=qb5_7}
C {bitcell.sym} 600 1800 0 0 {name=xr5_8}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l235 lab=BL8}
C {devices/lab_pin.sym} 700 1720 0 1 {name=l236 lab=BLB8}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l237 lab=WL5}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 700 1840 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 700 1880 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l242 lab=q5_8}
C {devices/lab_pin.sym} 700 1800 0 1 {name=l243 lab=qb5_8}
C {bitcell.sym} 900 1800 0 0 {name=xr5_9}
C {devices/lab_pin.sym} 800 1720 0 0 {name=l244 lab=BL9}
C {devices/lab_pin.sym} 1000 1720 0 1 {name=l245 lab=BLB9}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l246 lab=WL5}
C {devices/lab_pin.sym} 800 1840 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 800 1880 0 0 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 1000 1840 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1000 1880 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l251 lab=q5_9}
C {devices/lab_pin.sym} 1000 1800 0 1 {name=l252 lab=qb5_9}
C {bitcell.sym} 0 2100 0 0 {name=xr6_6}
C {devices/lab_pin.sym} -100 2020 0 0 {name=l253 lab=BL6}
C {devices/lab_pin.sym} 100 2020 0 1 {name=l254 lab=BLB6}
C {devices/lab_pin.sym} -100 2060 0 0 {name=l255 lab=WL6}
C {devices/lab_pin.sym} -100 2140 0 0 {name=l256 lab=VDD}
C {devices/lab_pin.sym} -100 2180 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 100 2140 0 1 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 100 2180 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} -100 2100 0 0 {name=l260 lab=q6_6}
C {devices/lab_pin.sym} 100 2100 0 1 {name=l261 lab=qb6_6}
C {bitcell.sym} 300 2100 0 0 {name=xr6_7}
C {devices/lab_pin.sym} 200 2020 0 0 {name=l262 lab=BL7}
C {devices/lab_pin.sym} 400 2020 0 1 {name=l263 lab=BLB7}
C {devices/lab_pin.sym} 200 2060 0 0 {name=l264 lab=WL6}
C {devices/lab_pin.sym} 200 2140 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 200 2180 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 400 2140 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 400 2180 0 1 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 200 2100 0 0 {name=l269 lab=q6_7}
C {devices/lab_pin.sym} 400 2100 0 1 {name=l270 lab=qb6_7}
C {bitcell.sym} 600 2100 0 0 {name=xr6_8}
C {devices/lab_pin.sym} 500 2020 0 0 {name=l271 lab=BL8}
C {devices/lab_pin.sym} 700 2020 0 1 {name=l272 lab=BLB8}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l273 lab=WL6}
C {devices/lab_pin.sym} 500 2140 0 0 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 500 2180 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 700 2140 0 1 {name=l276 lab=VDD}
C {devices/lab_pin.sym} 700 2180 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l278 lab=q6_8}
C {devices/lab_pin.sym} 700 2100 0 1 {name=l279 lab=qb6_8}
C {bitcell.sym} 900 2100 0 0 {name=xr6_9}
C {devices/lab_pin.sym} 800 2020 0 0 {name=l280 lab=BL9}
C {devices/lab_pin.sym} 1000 2020 0 1 {name=l281 lab=BLB9}
C {devices/lab_pin.sym} 800 2060 0 0 {name=l282 lab=WL6}
C {devices/lab_pin.sym} 800 2140 0 0 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 1000 2140 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 1000 2180 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l287 lab=q6_9}
C {devices/lab_pin.sym} 1000 2100 0 1 {name=l288 lab=qb6_9}
C {bitcell.sym} 0 2400 0 0 {name=xr7_6}
C {devices/lab_pin.sym} -100 2320 0 0 {name=l289 lab=BL6}
C {devices/lab_pin.sym} 100 2320 0 1 {name=l290 lab=BLB6}
C {devices/lab_pin.sym} -100 2360 0 0 {name=l291 lab=WL7}
C {devices/lab_pin.sym} -100 2440 0 0 {name=l292 lab=VDD}
C {devices/lab_pin.sym} -100 2480 0 0 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 100 2440 0 1 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 100 2480 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} -100 2400 0 0 {name=l296 lab=q7_6}
C {devices/lab_pin.sym} 100 2400 0 1 {name=l297 lab=qb7_6}
C {bitcell.sym} 300 2400 0 0 {name=xr7_7}
C {devices/lab_pin.sym} 200 2320 0 0 {name=l298 lab=BL7}
C {devices/lab_pin.sym} 400 2320 0 1 {name=l299 lab=BLB7}
C {devices/lab_pin.sym} 200 2360 0 0 {name=l300 lab=WL7}
C {devices/lab_pin.sym} 200 2440 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 200 2480 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 400 2440 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 400 2480 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 200 2400 0 0 {name=l305 lab=q7_7}
C {devices/lab_pin.sym} 400 2400 0 1 {name=l306 lab=qb7_7}
C {bitcell.sym} 600 2400 0 0 {name=xr7_8}
C {devices/lab_pin.sym} 500 2320 0 0 {name=l307 lab=BL8}
C {devices/lab_pin.sym} 700 2320 0 1 {name=l308 lab=BLB8}
C {devices/lab_pin.sym} 500 2360 0 0 {name=l309 lab=WL7}
C {devices/lab_pin.sym} 500 2440 0 0 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 500 2480 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 700 2440 0 1 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 700 2480 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l314 lab=q7_8}
C {devices/lab_pin.sym} 700 2400 0 1 {name=l315 lab=qb7_8}
C {bitcell.sym} 900 2400 0 0 {name=xr7_9}
C {devices/lab_pin.sym} 800 2320 0 0 {name=l316 lab=BL9}
C {devices/lab_pin.sym} 1000 2320 0 1 {name=l317 lab=BLB9}
C {devices/lab_pin.sym} 800 2360 0 0 {name=l318 lab=WL7}
C {devices/lab_pin.sym} 800 2440 0 0 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 800 2480 0 0 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 1000 2440 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 1000 2480 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l323 lab=q7_9}
C {devices/lab_pin.sym} 1000 2400 0 1 {name=l324 lab=qb7_9}
C {bitcell.sym} 0 2700 0 0 {name=xr8_6}
C {devices/lab_pin.sym} -100 2620 0 0 {name=l325 lab=BL6}
C {devices/lab_pin.sym} 100 2620 0 1 {name=l326 lab=BLB6}
C {devices/lab_pin.sym} -100 2660 0 0 {name=l327 lab=WL8}
C {devices/lab_pin.sym} -100 2740 0 0 {name=l328 lab=VDD}
C {devices/lab_pin.sym} -100 2780 0 0 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 100 2740 0 1 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 100 2780 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} -100 2700 0 0 {name=l332 lab=q8_6}
C {devices/lab_pin.sym} 100 2700 0 1 {name=l333 lab=qb8_6}
C {bitcell.sym} 300 2700 0 0 {name=xr8_7}
C {devices/lab_pin.sym} 200 2620 0 0 {name=l334 lab=BL7}
C {devices/lab_pin.sym} 400 2620 0 1 {name=l335 lab=BLB7}
C {devices/lab_pin.sym} 200 2660 0 0 {name=l336 lab=WL8}
C {devices/lab_pin.sym} 200 2740 0 0 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 200 2780 0 0 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 400 2740 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 400 2780 0 1 {name=l340 lab=VSS}
C {devices/lab_pin.sym} 200 2700 0 0 {name=l341 lab=q8_7}
C {devices/lab_pin.sym} 400 2700 0 1 {name=l342 lab=qb8_7}
C {bitcell.sym} 600 2700 0 0 {name=xr8_8}
C {devices/lab_pin.sym} 500 2620 0 0 {name=l343 lab=BL8}
C {devices/lab_pin.sym} 700 2620 0 1 {name=l344 lab=BLB8}
C {devices/lab_pin.sym} 500 2660 0 0 {name=l345 lab=WL8}
C {devices/lab_pin.sym} 500 2740 0 0 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 500 2780 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 700 2740 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 700 2780 0 1 {name=l349 lab=VSS}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l350 lab=q8_8}
C {devices/lab_pin.sym} 700 2700 0 1 {name=l351 lab=qb8_8}
C {bitcell.sym} 900 2700 0 0 {name=xr8_9}
C {devices/lab_pin.sym} 800 2620 0 0 {name=l352 lab=BL9}
C {devices/lab_pin.sym} 1000 2620 0 1 {name=l353 lab=BLB9}
C {devices/lab_pin.sym} 800 2660 0 0 {name=l354 lab=WL8}
C {devices/lab_pin.sym} 800 2740 0 0 {name=l355 lab=VDD}
C {devices/lab_pin.sym} 800 2780 0 0 {name=l356 lab=VSS}
C {devices/lab_pin.sym} 1000 2740 0 1 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 1000 2780 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 800 2700 0 0 {name=l359 lab=q8_9}
C {devices/lab_pin.sym} 1000 2700 0 1 {name=l360 lab=qb8_9}
C {bitcell.sym} 0 3000 0 0 {name=xr9_6}
C {devices/lab_pin.sym} -100 2920 0 0 {name=l361 lab=BL6}
C {devices/lab_pin.sym} 100 2920 0 1 {name=l362 lab=BLB6}
C {devices/lab_pin.sym} -100 2960 0 0 {name=l363 lab=WL9}
C {devices/lab_pin.sym} -100 3040 0 0 {name=l364 lab=VDD}
C {devices/lab_pin.sym} -100 3080 0 0 {name=l365 lab=VSS}
C {devices/lab_pin.sym} 100 3040 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 100 3080 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} -100 3000 0 0 {name=l368 lab=q9_6}
C {devices/lab_pin.sym} 100 3000 0 1 {name=l369 lab=qb9_6}
C {bitcell.sym} 300 3000 0 0 {name=xr9_7}
C {devices/lab_pin.sym} 200 2920 0 0 {name=l370 lab=BL7}
C {devices/lab_pin.sym} 400 2920 0 1 {name=l371 lab=BLB7}
C {devices/lab_pin.sym} 200 2960 0 0 {name=l372 lab=WL9}
C {devices/lab_pin.sym} 200 3040 0 0 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 200 3080 0 0 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 400 3040 0 1 {name=l375 lab=VDD}
C {devices/lab_pin.sym} 400 3080 0 1 {name=l376 lab=VSS}
C {devices/lab_pin.sym} 200 3000 0 0 {name=l377 lab=q9_7}
C {devices/lab_pin.sym} 400 3000 0 1 {name=l378 lab=qb9_7}
C {bitcell.sym} 600 3000 0 0 {name=xr9_8}
C {devices/lab_pin.sym} 500 2920 0 0 {name=l379 lab=BL8}
C {devices/lab_pin.sym} 700 2920 0 1 {name=l380 lab=BLB8}
C {devices/lab_pin.sym} 500 2960 0 0 {name=l381 lab=WL9}
C {devices/lab_pin.sym} 500 3040 0 0 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 500 3080 0 0 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 700 3040 0 1 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 700 3080 0 1 {name=l385 lab=VSS}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l386 lab=q9_8}
C {devices/lab_pin.sym} 700 3000 0 1 {name=l387 lab=qb9_8}
C {bitcell.sym} 900 3000 0 0 {name=xr9_9}
C {devices/lab_pin.sym} 800 2920 0 0 {name=l388 lab=BL9}
C {devices/lab_pin.sym} 1000 2920 0 1 {name=l389 lab=BLB9}
C {devices/lab_pin.sym} 800 2960 0 0 {name=l390 lab=WL9}
C {devices/lab_pin.sym} 800 3040 0 0 {name=l391 lab=VDD}
C {devices/lab_pin.sym} 800 3080 0 0 {name=l392 lab=VSS}
C {devices/lab_pin.sym} 1000 3040 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 1000 3080 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 800 3000 0 0 {name=l395 lab=q9_9}
C {devices/lab_pin.sym} 1000 3000 0 1 {name=l396 lab=qb9_9}
C {bitcell.sym} 0 3300 0 0 {name=xr10_6}
C {devices/lab_pin.sym} -100 3220 0 0 {name=l397 lab=BL6}
C {devices/lab_pin.sym} 100 3220 0 1 {name=l398 lab=BLB6}
C {devices/lab_pin.sym} -100 3260 0 0 {name=l399 lab=WL10}
C {devices/lab_pin.sym} -100 3340 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} -100 3380 0 0 {name=l401 lab=VSS}
C {devices/lab_pin.sym} 100 3340 0 1 {name=l402 lab=VDD}
C {devices/lab_pin.sym} 100 3380 0 1 {name=l403 lab=VSS}
C {devices/lab_pin.sym} -100 3300 0 0 {name=l404 lab=q10_6}
C {devices/lab_pin.sym} 100 3300 0 1 {name=l405 lab=qb10_6}
C {bitcell.sym} 300 3300 0 0 {name=xr10_7}
C {devices/lab_pin.sym} 200 3220 0 0 {name=l406 lab=BL7}
C {devices/lab_pin.sym} 400 3220 0 1 {name=l407 lab=BLB7}
C {devices/lab_pin.sym} 200 3260 0 0 {name=l408 lab=WL10}
C {devices/lab_pin.sym} 200 3340 0 0 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 200 3380 0 0 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 400 3340 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 400 3380 0 1 {name=l412 lab=VSS}
C {devices/lab_pin.sym} 200 3300 0 0 {name=l413 lab=q10_7}
C {devices/lab_pin.sym} 400 3300 0 1 {name=l414 lab=qb10_7}
C {bitcell.sym} 600 3300 0 0 {name=xr10_8}
C {devices/lab_pin.sym} 500 3220 0 0 {name=l415 lab=BL8}
C {devices/lab_pin.sym} 700 3220 0 1 {name=l416 lab=BLB8}
C {devices/lab_pin.sym} 500 3260 0 0 {name=l417 lab=WL10}
C {devices/lab_pin.sym} 500 3340 0 0 {name=l418 lab=VDD}
C {devices/lab_pin.sym} 500 3380 0 0 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 700 3340 0 1 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 700 3380 0 1 {name=l421 lab=VSS}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l422 lab=q10_8}
C {devices/lab_pin.sym} 700 3300 0 1 {name=l423 lab=qb10_8}
C {bitcell.sym} 900 3300 0 0 {name=xr10_9}
C {devices/lab_pin.sym} 800 3220 0 0 {name=l424 lab=BL9}
C {devices/lab_pin.sym} 1000 3220 0 1 {name=l425 lab=BLB9}
C {devices/lab_pin.sym} 800 3260 0 0 {name=l426 lab=WL10}
C {devices/lab_pin.sym} 800 3340 0 0 {name=l427 lab=VDD}
C {devices/lab_pin.sym} 800 3380 0 0 {name=l428 lab=VSS}
C {devices/lab_pin.sym} 1000 3340 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 1000 3380 0 1 {name=l430 lab=VSS}
C {devices/lab_pin.sym} 800 3300 0 0 {name=l431 lab=q10_9}
C {devices/lab_pin.sym} 1000 3300 0 1 {name=l432 lab=qb10_9}
C {bitcell.sym} 0 3600 0 0 {name=xr11_6}
C {devices/lab_pin.sym} -100 3520 0 0 {name=l433 lab=BL6}
C {devices/lab_pin.sym} 100 3520 0 1 {name=l434 lab=BLB6}
C {devices/lab_pin.sym} -100 3560 0 0 {name=l435 lab=WL11}
C {devices/lab_pin.sym} -100 3640 0 0 {name=l436 lab=VDD}
C {devices/lab_pin.sym} -100 3680 0 0 {name=l437 lab=VSS}
C {devices/lab_pin.sym} 100 3640 0 1 {name=l438 lab=VDD}
C {devices/lab_pin.sym} 100 3680 0 1 {name=l439 lab=VSS}
C {devices/lab_pin.sym} -100 3600 0 0 {name=l440 lab=q11_6}
C {devices/lab_pin.sym} 100 3600 0 1 {name=l441 lab=qb11_6}
C {bitcell.sym} 300 3600 0 0 {name=xr11_7}
C {devices/lab_pin.sym} 200 3520 0 0 {name=l442 lab=BL7}
C {devices/lab_pin.sym} 400 3520 0 1 {name=l443 lab=BLB7}
C {devices/lab_pin.sym} 200 3560 0 0 {name=l444 lab=WL11}
C {devices/lab_pin.sym} 200 3640 0 0 {name=l445 lab=VDD}
C {devices/lab_pin.sym} 200 3680 0 0 {name=l446 lab=VSS}
C {devices/lab_pin.sym} 400 3640 0 1 {name=l447 lab=VDD}
C {devices/lab_pin.sym} 400 3680 0 1 {name=l448 lab=VSS}
C {devices/lab_pin.sym} 200 3600 0 0 {name=l449 lab=q11_7}
C {devices/lab_pin.sym} 400 3600 0 1 {name=l450 lab=qb11_7}
C {bitcell.sym} 600 3600 0 0 {name=xr11_8}
C {devices/lab_pin.sym} 500 3520 0 0 {name=l451 lab=BL8}
C {devices/lab_pin.sym} 700 3520 0 1 {name=l452 lab=BLB8}
C {devices/lab_pin.sym} 500 3560 0 0 {name=l453 lab=WL11}
C {devices/lab_pin.sym} 500 3640 0 0 {name=l454 lab=VDD}
C {devices/lab_pin.sym} 500 3680 0 0 {name=l455 lab=VSS}
C {devices/lab_pin.sym} 700 3640 0 1 {name=l456 lab=VDD}
C {devices/lab_pin.sym} 700 3680 0 1 {name=l457 lab=VSS}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l458 lab=q11_8}
C {devices/lab_pin.sym} 700 3600 0 1 {name=l459 lab=qb11_8}
C {bitcell.sym} 900 3600 0 0 {name=xr11_9}
C {devices/lab_pin.sym} 800 3520 0 0 {name=l460 lab=BL9}
C {devices/lab_pin.sym} 1000 3520 0 1 {name=l461 lab=BLB9}
C {devices/lab_pin.sym} 800 3560 0 0 {name=l462 lab=WL11}
C {devices/lab_pin.sym} 800 3640 0 0 {name=l463 lab=VDD}
C {devices/lab_pin.sym} 800 3680 0 0 {name=l464 lab=VSS}
C {devices/lab_pin.sym} 1000 3640 0 1 {name=l465 lab=VDD}
C {devices/lab_pin.sym} 1000 3680 0 1 {name=l466 lab=VSS}
C {devices/lab_pin.sym} 800 3600 0 0 {name=l467 lab=q11_9}
C {devices/lab_pin.sym} 1000 3600 0 1 {name=l468 lab=qb11_9}
C {bitcell.sym} 0 3900 0 0 {name=xr12_6}
C {devices/lab_pin.sym} -100 3820 0 0 {name=l469 lab=BL6}
C {devices/lab_pin.sym} 100 3820 0 1 {name=l470 lab=BLB6}
C {devices/lab_pin.sym} -100 3860 0 0 {name=l471 lab=WL12}
C {devices/lab_pin.sym} -100 3940 0 0 {name=l472 lab=VDD}
C {devices/lab_pin.sym} -100 3980 0 0 {name=l473 lab=VSS}
C {devices/lab_pin.sym} 100 3940 0 1 {name=l474 lab=VDD}
C {devices/lab_pin.sym} 100 3980 0 1 {name=l475 lab=VSS}
C {devices/lab_pin.sym} -100 3900 0 0 {name=l476 lab=q12_6}
C {devices/lab_pin.sym} 100 3900 0 1 {name=l477 lab=qb12_6}
C {bitcell.sym} 300 3900 0 0 {name=xr12_7}
C {devices/lab_pin.sym} 200 3820 0 0 {name=l478 lab=BL7}
C {devices/lab_pin.sym} 400 3820 0 1 {name=l479 lab=BLB7}
C {devices/lab_pin.sym} 200 3860 0 0 {name=l480 lab=WL12}
C {devices/lab_pin.sym} 200 3940 0 0 {name=l481 lab=VDD}
C {devices/lab_pin.sym} 200 3980 0 0 {name=l482 lab=VSS}
C {devices/lab_pin.sym} 400 3940 0 1 {name=l483 lab=VDD}
C {devices/lab_pin.sym} 400 3980 0 1 {name=l484 lab=VSS}
C {devices/lab_pin.sym} 200 3900 0 0 {name=l485 lab=q12_7}
C {devices/lab_pin.sym} 400 3900 0 1 {name=l486 lab=qb12_7}
C {bitcell.sym} 600 3900 0 0 {name=xr12_8}
C {devices/lab_pin.sym} 500 3820 0 0 {name=l487 lab=BL8}
C {devices/lab_pin.sym} 700 3820 0 1 {name=l488 lab=BLB8}
C {devices/lab_pin.sym} 500 3860 0 0 {name=l489 lab=WL12}
C {devices/lab_pin.sym} 500 3940 0 0 {name=l490 lab=VDD}
C {devices/lab_pin.sym} 500 3980 0 0 {name=l491 lab=VSS}
C {devices/lab_pin.sym} 700 3940 0 1 {name=l492 lab=VDD}
C {devices/lab_pin.sym} 700 3980 0 1 {name=l493 lab=VSS}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l494 lab=q12_8}
C {devices/lab_pin.sym} 700 3900 0 1 {name=l495 lab=qb12_8}
C {bitcell.sym} 900 3900 0 0 {name=xr12_9}
C {devices/lab_pin.sym} 800 3820 0 0 {name=l496 lab=BL9}
C {devices/lab_pin.sym} 1000 3820 0 1 {name=l497 lab=BLB9}
C {devices/lab_pin.sym} 800 3860 0 0 {name=l498 lab=WL12}
C {devices/lab_pin.sym} 800 3940 0 0 {name=l499 lab=VDD}
C {devices/lab_pin.sym} 800 3980 0 0 {name=l500 lab=VSS}
C {devices/lab_pin.sym} 1000 3940 0 1 {name=l501 lab=VDD}
C {devices/lab_pin.sym} 1000 3980 0 1 {name=l502 lab=VSS}
C {devices/lab_pin.sym} 800 3900 0 0 {name=l503 lab=q12_9}
C {devices/lab_pin.sym} 1000 3900 0 1 {name=l504 lab=qb12_9}
C {bitcell.sym} 0 4200 0 0 {name=xr13_6}
C {devices/lab_pin.sym} -100 4120 0 0 {name=l505 lab=BL6}
C {devices/lab_pin.sym} 100 4120 0 1 {name=l506 lab=BLB6}
C {devices/lab_pin.sym} -100 4160 0 0 {name=l507 lab=WL13}
C {devices/lab_pin.sym} -100 4240 0 0 {name=l508 lab=VDD}
C {devices/lab_pin.sym} -100 4280 0 0 {name=l509 lab=VSS}
C {devices/lab_pin.sym} 100 4240 0 1 {name=l510 lab=VDD}
C {devices/lab_pin.sym} 100 4280 0 1 {name=l511 lab=VSS}
C {devices/lab_pin.sym} -100 4200 0 0 {name=l512 lab=q13_6}
C {devices/lab_pin.sym} 100 4200 0 1 {name=l513 lab=qb13_6}
C {bitcell.sym} 300 4200 0 0 {name=xr13_7}
C {devices/lab_pin.sym} 200 4120 0 0 {name=l514 lab=BL7}
C {devices/lab_pin.sym} 400 4120 0 1 {name=l515 lab=BLB7}
C {devices/lab_pin.sym} 200 4160 0 0 {name=l516 lab=WL13}
C {devices/lab_pin.sym} 200 4240 0 0 {name=l517 lab=VDD}
C {devices/lab_pin.sym} 200 4280 0 0 {name=l518 lab=VSS}
C {devices/lab_pin.sym} 400 4240 0 1 {name=l519 lab=VDD}
C {devices/lab_pin.sym} 400 4280 0 1 {name=l520 lab=VSS}
C {devices/lab_pin.sym} 200 4200 0 0 {name=l521 lab=q13_7}
C {devices/lab_pin.sym} 400 4200 0 1 {name=l522 lab=qb13_7}
C {bitcell.sym} 600 4200 0 0 {name=xr13_8}
C {devices/lab_pin.sym} 500 4120 0 0 {name=l523 lab=BL8}
C {devices/lab_pin.sym} 700 4120 0 1 {name=l524 lab=BLB8}
C {devices/lab_pin.sym} 500 4160 0 0 {name=l525 lab=WL13}
C {devices/lab_pin.sym} 500 4240 0 0 {name=l526 lab=VDD}
C {devices/lab_pin.sym} 500 4280 0 0 {name=l527 lab=VSS}
C {devices/lab_pin.sym} 700 4240 0 1 {name=l528 lab=VDD}
C {devices/lab_pin.sym} 700 4280 0 1 {name=l529 lab=VSS}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l530 lab=q13_8}
C {devices/lab_pin.sym} 700 4200 0 1 {name=l531 lab=qb13_8}
C {bitcell.sym} 900 4200 0 0 {name=xr13_9}
C {devices/lab_pin.sym} 800 4120 0 0 {name=l532 lab=BL9}
C {devices/lab_pin.sym} 1000 4120 0 1 {name=l533 lab=BLB9}
C {devices/lab_pin.sym} 800 4160 0 0 {name=l534 lab=WL13}
C {devices/lab_pin.sym} 800 4240 0 0 {name=l535 lab=VDD}
C {devices/lab_pin.sym} 800 4280 0 0 {name=l536 lab=VSS}
C {devices/lab_pin.sym} 1000 4240 0 1 {name=l537 lab=VDD}
C {devices/lab_pin.sym} 1000 4280 0 1 {name=l538 lab=VSS}
C {devices/lab_pin.sym} 800 4200 0 0 {name=l539 lab=q13_9}
C {devices/lab_pin.sym} 1000 4200 0 1 {name=l540 lab=qb13_9}
C {bitcell.sym} 0 4500 0 0 {name=xr14_6}
C {devices/lab_pin.sym} -100 4420 0 0 {name=l541 lab=BL6}
C {devices/lab_pin.sym} 100 4420 0 1 {name=l542 lab=BLB6}
C {devices/lab_pin.sym} -100 4460 0 0 {name=l543 lab=WL14}
C {devices/lab_pin.sym} -100 4540 0 0 {name=l544 lab=VDD}
C {devices/lab_pin.sym} -100 4580 0 0 {name=l545 lab=VSS}
C {devices/lab_pin.sym} 100 4540 0 1 {name=l546 lab=VDD}
C {devices/lab_pin.sym} 100 4580 0 1 {name=l547 lab=VSS}
C {devices/lab_pin.sym} -100 4500 0 0 {name=l548 lab=q14_6}
C {devices/lab_pin.sym} 100 4500 0 1 {name=l549 lab=qb14_6}
C {bitcell.sym} 300 4500 0 0 {name=xr14_7}
C {devices/lab_pin.sym} 200 4420 0 0 {name=l550 lab=BL7}
C {devices/lab_pin.sym} 400 4420 0 1 {name=l551 lab=BLB7}
C {devices/lab_pin.sym} 200 4460 0 0 {name=l552 lab=WL14}
C {devices/lab_pin.sym} 200 4540 0 0 {name=l553 lab=VDD}
C {devices/lab_pin.sym} 200 4580 0 0 {name=l554 lab=VSS}
C {devices/lab_pin.sym} 400 4540 0 1 {name=l555 lab=VDD}
C {devices/lab_pin.sym} 400 4580 0 1 {name=l556 lab=VSS}
C {devices/lab_pin.sym} 200 4500 0 0 {name=l557 lab=q14_7}
C {devices/lab_pin.sym} 400 4500 0 1 {name=l558 lab=qb14_7}
C {bitcell.sym} 600 4500 0 0 {name=xr14_8}
C {devices/lab_pin.sym} 500 4420 0 0 {name=l559 lab=BL8}
C {devices/lab_pin.sym} 700 4420 0 1 {name=l560 lab=BLB8}
C {devices/lab_pin.sym} 500 4460 0 0 {name=l561 lab=WL14}
C {devices/lab_pin.sym} 500 4540 0 0 {name=l562 lab=VDD}
C {devices/lab_pin.sym} 500 4580 0 0 {name=l563 lab=VSS}
C {devices/lab_pin.sym} 700 4540 0 1 {name=l564 lab=VDD}
C {devices/lab_pin.sym} 700 4580 0 1 {name=l565 lab=VSS}
C {devices/lab_pin.sym} 500 4500 0 0 {name=l566 lab=q14_8}
C {devices/lab_pin.sym} 700 4500 0 1 {name=l567 lab=qb14_8}
C {bitcell.sym} 900 4500 0 0 {name=xr14_9}
C {devices/lab_pin.sym} 800 4420 0 0 {name=l568 lab=BL9}
C {devices/lab_pin.sym} 1000 4420 0 1 {name=l569 lab=BLB9}
C {devices/lab_pin.sym} 800 4460 0 0 {name=l570 lab=WL14}
C {devices/lab_pin.sym} 800 4540 0 0 {name=l571 lab=VDD}
C {devices/lab_pin.sym} 800 4580 0 0 {name=l572 lab=VSS}
C {devices/lab_pin.sym} 1000 4540 0 1 {name=l573 lab=VDD}
C {devices/lab_pin.sym} 1000 4580 0 1 {name=l574 lab=VSS}
C {devices/lab_pin.sym} 800 4500 0 0 {name=l575 lab=q14_9}
C {devices/lab_pin.sym} 1000 4500 0 1 {name=l576 lab=qb14_9}
C {bitcell.sym} 0 4800 0 0 {name=xr15_6}
C {devices/lab_pin.sym} -100 4720 0 0 {name=l577 lab=BL6}
C {devices/lab_pin.sym} 100 4720 0 1 {name=l578 lab=BLB6}
C {devices/lab_pin.sym} -100 4760 0 0 {name=l579 lab=WL15}
C {devices/lab_pin.sym} -100 4840 0 0 {name=l580 lab=VDD}
C {devices/lab_pin.sym} -100 4880 0 0 {name=l581 lab=VSS}
C {devices/lab_pin.sym} 100 4840 0 1 {name=l582 lab=VDD}
C {devices/lab_pin.sym} 100 4880 0 1 {name=l583 lab=VSS}
C {devices/lab_pin.sym} -100 4800 0 0 {name=l584 lab=q15_6}
C {devices/lab_pin.sym} 100 4800 0 1 {name=l585 lab=qb15_6}
C {bitcell.sym} 300 4800 0 0 {name=xr15_7}
C {devices/lab_pin.sym} 200 4720 0 0 {name=l586 lab=BL7}
C {devices/lab_pin.sym} 400 4720 0 1 {name=l587 lab=BLB7}
C {devices/lab_pin.sym} 200 4760 0 0 {name=l588 lab=WL15}
C {devices/lab_pin.sym} 200 4840 0 0 {name=l589 lab=VDD}
C {devices/lab_pin.sym} 200 4880 0 0 {name=l590 lab=VSS}
C {devices/lab_pin.sym} 400 4840 0 1 {name=l591 lab=VDD}
C {devices/lab_pin.sym} 400 4880 0 1 {name=l592 lab=VSS}
C {devices/lab_pin.sym} 200 4800 0 0 {name=l593 lab=q15_7}
C {devices/lab_pin.sym} 400 4800 0 1 {name=l594 lab=qb15_7}
C {bitcell.sym} 600 4800 0 0 {name=xr15_8}
C {devices/lab_pin.sym} 500 4720 0 0 {name=l595 lab=BL8}
C {devices/lab_pin.sym} 700 4720 0 1 {name=l596 lab=BLB8}
C {devices/lab_pin.sym} 500 4760 0 0 {name=l597 lab=WL15}
C {devices/lab_pin.sym} 500 4840 0 0 {name=l598 lab=VDD}
C {devices/lab_pin.sym} 500 4880 0 0 {name=l599 lab=VSS}
C {devices/lab_pin.sym} 700 4840 0 1 {name=l600 lab=VDD}
C {devices/lab_pin.sym} 700 4880 0 1 {name=l601 lab=VSS}
C {devices/lab_pin.sym} 500 4800 0 0 {name=l602 lab=q15_8}
C {devices/lab_pin.sym} 700 4800 0 1 {name=l603 lab=qb15_8}
C {bitcell.sym} 900 4800 0 0 {name=xr15_9}
C {devices/lab_pin.sym} 800 4720 0 0 {name=l604 lab=BL9}
C {devices/lab_pin.sym} 1000 4720 0 1 {name=l605 lab=BLB9}
C {devices/lab_pin.sym} 800 4760 0 0 {name=l606 lab=WL15}
C {devices/lab_pin.sym} 800 4840 0 0 {name=l607 lab=VDD}
C {devices/lab_pin.sym} 800 4880 0 0 {name=l608 lab=VSS}
C {devices/lab_pin.sym} 1000 4840 0 1 {name=l609 lab=VDD}
C {devices/lab_pin.sym} 1000 4880 0 1 {name=l610 lab=VSS}
C {devices/lab_pin.sym} 800 4800 0 0 {name=l611 lab=q15_9}
C {devices/lab_pin.sym} 1000 4800 0 1 {name=l612 lab=qb15_9}
C {bitcell.sym} 0 5100 0 0 {name=xdt_6}
C {devices/lab_pin.sym} -100 5020 0 0 {name=l613 lab=BL6}
C {devices/lab_pin.sym} 100 5020 0 1 {name=l614 lab=BLB6}
C {devices/lab_pin.sym} -100 5060 0 0 {name=l615 lab=VSS}
C {devices/lab_pin.sym} -100 5140 0 0 {name=l616 lab=VDD}
C {devices/lab_pin.sym} -100 5180 0 0 {name=l617 lab=VSS}
C {devices/lab_pin.sym} 100 5140 0 1 {name=l618 lab=VDD}
C {devices/lab_pin.sym} 100 5180 0 1 {name=l619 lab=VSS}
C {devices/lab_pin.sym} -100 5100 0 0 {name=l620 lab=VSS}
C {devices/lab_pin.sym} 100 5100 0 1 {name=l621 lab=VDD}
C {bitcell.sym} 300 5100 0 0 {name=xdt_7}
C {devices/lab_pin.sym} 200 5020 0 0 {name=l622 lab=BL7}
C {devices/lab_pin.sym} 400 5020 0 1 {name=l623 lab=BLB7}
C {devices/lab_pin.sym} 200 5060 0 0 {name=l624 lab=VSS}
C {devices/lab_pin.sym} 200 5140 0 0 {name=l625 lab=VDD}
C {devices/lab_pin.sym} 200 5180 0 0 {name=l626 lab=VSS}
C {devices/lab_pin.sym} 400 5140 0 1 {name=l627 lab=VDD}
C {devices/lab_pin.sym} 400 5180 0 1 {name=l628 lab=VSS}
C {devices/lab_pin.sym} 200 5100 0 0 {name=l629 lab=VSS}
C {devices/lab_pin.sym} 400 5100 0 1 {name=l630 lab=VDD}
C {bitcell.sym} 600 5100 0 0 {name=xdt_8}
C {devices/lab_pin.sym} 500 5020 0 0 {name=l631 lab=BL8}
C {devices/lab_pin.sym} 700 5020 0 1 {name=l632 lab=BLB8}
C {devices/lab_pin.sym} 500 5060 0 0 {name=l633 lab=VSS}
C {devices/lab_pin.sym} 500 5140 0 0 {name=l634 lab=VDD}
C {devices/lab_pin.sym} 500 5180 0 0 {name=l635 lab=VSS}
C {devices/lab_pin.sym} 700 5140 0 1 {name=l636 lab=VDD}
C {devices/lab_pin.sym} 700 5180 0 1 {name=l637 lab=VSS}
C {devices/lab_pin.sym} 500 5100 0 0 {name=l638 lab=VSS}
C {devices/lab_pin.sym} 700 5100 0 1 {name=l639 lab=VDD}
C {bitcell.sym} 900 5100 0 0 {name=xdt_9}
C {devices/lab_pin.sym} 800 5020 0 0 {name=l640 lab=BL9}
C {devices/lab_pin.sym} 1000 5020 0 1 {name=l641 lab=BLB9}
C {devices/lab_pin.sym} 800 5060 0 0 {name=l642 lab=VSS}
C {devices/lab_pin.sym} 800 5140 0 0 {name=l643 lab=VDD}
C {devices/lab_pin.sym} 800 5180 0 0 {name=l644 lab=VSS}
C {devices/lab_pin.sym} 1000 5140 0 1 {name=l645 lab=VDD}
C {devices/lab_pin.sym} 1000 5180 0 1 {name=l646 lab=VSS}
C {devices/lab_pin.sym} 800 5100 0 0 {name=l647 lab=VSS}
C {devices/lab_pin.sym} 1000 5100 0 1 {name=l648 lab=VDD}
T {column_pair_array} 0 -800 0 0 0.6 0.6 {}
T {Written by sustainbitcells/array.py from bitcell.sym; do not edit.} 0 -740 0 0 0.3 0.3 {}
