v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 1 {name=p1 lab=WL0}
C {devices/iopin.sym} -400 -560 0 1 {name=p2 lab=WL1}
C {devices/iopin.sym} -400 -540 0 1 {name=p3 lab=WL2}
C {devices/iopin.sym} -400 -520 0 1 {name=p4 lab=BL0}
C {devices/iopin.sym} -400 -500 0 1 {name=p5 lab=BL1}
C {devices/iopin.sym} -400 -480 0 1 {name=p6 lab=BL2}
C {devices/iopin.sym} -400 -460 0 1 {name=p7 lab=BL3}
C {devices/iopin.sym} -400 -440 0 1 {name=p8 lab=BL4}
C {devices/iopin.sym} -400 -420 0 1 {name=p9 lab=BL5}
C {devices/iopin.sym} -400 -400 0 1 {name=p10 lab=BL6}
C {devices/iopin.sym} -400 -380 0 1 {name=p11 lab=BL7}
C {devices/iopin.sym} -400 -360 0 1 {name=p12 lab=BLB0}
C {devices/iopin.sym} -400 -340 0 1 {name=p13 lab=BLB1}
C {devices/iopin.sym} -400 -320 0 1 {name=p14 lab=BLB2}
C {devices/iopin.sym} -400 -300 0 1 {name=p15 lab=BLB3}
C {devices/iopin.sym} -400 -280 0 1 {name=p16 lab=BLB4}
C {devices/iopin.sym} -400 -260 0 1 {name=p17 lab=BLB5}
C {devices/iopin.sym} -400 -240 0 1 {name=p18 lab=BLB6}
C {devices/iopin.sym} -400 -220 0 1 {name=p19 lab=BLB7}
C {devices/iopin.sym} -400 -200 0 1 {name=p20 lab=VDD}
C {devices/iopin.sym} -400 -180 0 1 {name=p21 lab=VSS}
C {bitcell_ratio.sym} 0 0 0 0 {name=xr0_0}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 lab=BL0}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l2 lab=BLB0}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=WL0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 100 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l8 lab=q0_0}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=qb0_0}
C {bitcell_ratio.sym} 300 0 0 0 {name=xr0_1}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l10 lab=BL1}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l11 lab=BLB1}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l12 lab=WL0}
C {devices/lab_pin.sym} 200 40 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 200 80 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 400 40 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 400 80 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l17 lab=q0_1}
C {devices/lab_pin.sym} 400 0 0 1 {name=l18 lab=qb0_1}
C {bitcell_ratio.sym} 600 0 0 0 {name=xr0_2}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l19 lab=BL2}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l20 lab=BLB2}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l21 lab=WL0}
C {devices/lab_pin.sym} 500 40 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 500 80 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 40 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 700 80 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l26 lab=q0_2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l27 lab=qb0_2}
C {bitcell_ratio.sym} 900 0 0 0 {name=xr0_3}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l28 lab=BL3}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l29 lab=BLB3}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l30 lab=WL0}
C {devices/lab_pin.sym} 800 40 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 800 80 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l35 lab=q0_3}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l36 lab=qb0_3}
C {bitcell_ratio.sym} 1200 0 0 0 {name=xr0_4}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l37 lab=BL4}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l38 lab=BLB4}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l39 lab=WL0}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l44 lab=q0_4}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l45 lab=qb0_4}
C {bitcell_ratio.sym} 1500 0 0 0 {name=xr0_5}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l46 lab=BL5}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l47 lab=BLB5}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l48 lab=WL0}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l53 lab=q0_5}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l54 lab=qb0_5}
C {bitcell_ratio.sym} 1800 0 0 0 {name=xr0_6}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l55 lab=BL6}
C {devices/lab_pin.sym} 1900 -80 0 1 {name=l56 lab=BLB6}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l57 lab=WL0}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1900 80 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l62 lab=q0_6}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l63 lab=qb0_6}
C {bitcell_ratio.sym} 2100 0 0 0 {name=xr0_7}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l64 lab=BL7}
C {devices/lab_pin.sym} 2200 -80 0 1 {name=l65 lab=BLB7}
C {devices/lab_pin.sym} 2000 -40 0 0 {name=l66 lab=WL0}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2200 40 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2200 80 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l71 lab=q0_7}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l72 lab=qb0_7}
C {bitcell_ratio.sym} 0 300 0 0 {name=xr1_0}
C {devices/lab_pin.sym} -100 220 0 0 {name=l73 lab=BL0}
C {devices/lab_pin.sym} 100 220 0 1 {name=l74 lab=BLB0}
C {devices/lab_pin.sym} -100 260 0 0 {name=l75 lab=WL1}
C {devices/lab_pin.sym} -100 340 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -100 380 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 100 340 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 100 380 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -100 300 0 0 {name=l80 lab=q1_0}
C {devices/lab_pin.sym} 100 300 0 1 {name=l81 lab=qb1_0}
C {bitcell_ratio.sym} 300 300 0 0 {name=xr1_1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l82 lab=BL1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l83 lab=BLB1}
C {devices/lab_pin.sym} 200 260 0 0 {name=l84 lab=WL1}
C {devices/lab_pin.sym} 200 340 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 200 380 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 400 340 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 400 380 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 200 300 0 0 {name=l89 lab=q1_1}
C {devices/lab_pin.sym} 400 300 0 1 {name=l90 lab=qb1_1}
C {bitcell_ratio.sym} 600 300 0 0 {name=xr1_2}
C {devices/lab_pin.sym} 500 220 0 0 {name=l91 lab=BL2}
C {devices/lab_pin.sym} 700 220 0 1 {name=l92 lab=BLB2}
C {devices/lab_pin.sym} 500 260 0 0 {name=l93 lab=WL1}
C {devices/lab_pin.sym} 500 340 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 500 380 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 700 340 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 700 380 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 0 {name=l98 lab=q1_2}
C {devices/lab_pin.sym} 700 300 0 1 {name=l99 lab=qb1_2}
C {bitcell_ratio.sym} 900 300 0 0 {name=xr1_3}
C {devices/lab_pin.sym} 800 220 0 0 {name=l100 lab=BL3}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l101 lab=BLB3}
C {devices/lab_pin.sym} 800 260 0 0 {name=l102 lab=WL1}
C {devices/lab_pin.sym} 800 340 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 800 380 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1000 340 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 800 300 0 0 {name=l107 lab=q1_3}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l108 lab=qb1_3}
C {bitcell_ratio.sym} 1200 300 0 0 {name=xr1_4}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l109 lab=BL4}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l110 lab=BLB4}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l111 lab=WL1}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1300 380 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l116 lab=q1_4}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l117 lab=qb1_4}
C {bitcell_ratio.sym} 1500 300 0 0 {name=xr1_5}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l118 lab=BL5}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l119 lab=BLB5}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l120 lab=WL1}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1400 380 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1600 340 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1600 380 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l125 lab=q1_5}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l126 lab=qb1_5}
C {bitcell_ratio.sym} 1800 300 0 0 {name=xr1_6}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l127 lab=BL6}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l128 lab=BLB6}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l129 lab=WL1}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l134 lab=q1_6}
C {devices/lab_pin.sym} 1900 300 0 1 {name=l135 lab=qb1_6}
C {bitcell_ratio.sym} 2100 300 0 0 {name=xr1_7}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l136 lab=BL7}
C {devices/lab_pin.sym} 2200 220 0 1 {name=l137 lab=BLB7}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l138 lab=WL1}
C {devices/lab_pin.sym} 2000 340 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 2200 340 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2200 380 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l143 lab=q1_7}
C {devices/lab_pin.sym} 2200 300 0 1 {name=l144 lab=qb1_7}
C {bitcell_ratio.sym} 0 600 0 0 {name=xr2_0}
C {devices/lab_pin.sym} -100 520 0 0 {name=l145 lab=BL0}
C {devices/lab_pin.sym} 100 520 0 1 {name=l146 lab=BLB0}
C {devices/lab_pin.sym} -100 560 0 0 {name=l147 lab=WL2}
C {devices/lab_pin.sym} -100 640 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} -100 680 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 100 640 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 100 680 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} -100 600 0 0 {name=l152 lab=q2_0}
C {devices/lab_pin.sym} 100 600 0 1 {name=l153 lab=qb2_0}
C {bitcell_ratio.sym} 300 600 0 0 {name=xr2_1}
C {devices/lab_pin.sym} 200 520 0 0 {name=l154 lab=BL1}
C {devices/lab_pin.sym} 400 520 0 1 {name=l155 lab=BLB1}
C {devices/lab_pin.sym} 200 560 0 0 {name=l156 lab=WL2}
C {devices/lab_pin.sym} 200 640 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 200 680 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 400 640 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 400 680 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 200 600 0 0 {name=l161 lab=q2_1}
C {devices/lab_pin.sym} 400 600 0 1 {name=l162 lab=qb2_1}
C {bitcell_ratio.sym} 600 600 0 0 {name=xr2_2}
C {devices/lab_pin.sym} 500 520 0 0 {name=l163 lab=BL2}
C {devices/lab_pin.sym} 700 520 0 1 {name=l164 lab=BLB2}
C {devices/lab_pin.sym} 500 560 0 0 {name=l165 lab=WL2}
C {devices/lab_pin.sym} 500 640 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 500 680 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 700 640 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 700 680 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l170 lab=q2_2}
C {devices/lab_pin.sym} 700 600 0 1 {name=l171 lab=qb2_2}
C {bitcell_ratio.sym} 900 600 0 0 {name=xr2_3}
C {devices/lab_pin.sym} 800 520 0 0 {name=l172 lab=BL3}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l173 lab=BLB3}
C {devices/lab_pin.sym} 800 560 0 0 {name=l174 lab=WL2}
C {devices/lab_pin.sym} 800 640 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 800 680 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1000 680 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 800 600 0 0 {name=l179 lab=q2_3}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l180 lab=qb2_3}
C {bitcell_ratio.sym} 1200 600 0 0 {name=xr2_4}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l181 lab=BL4}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l182 lab=BLB4}
C {devices/lab_pin.sym} 1100 560 0 0 {name=l183 lab=WL2}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l188 lab=q2_4}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l189 lab=qb2_4}
C {bitcell_ratio.sym} 1500 600 0 0 {name=xr2_5}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l190 lab=BL5}
C {devices/lab_pin.sym} 1600 520 0 1 {name=l191 lab=BLB5}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l192 lab=WL2}
C {devices/lab_pin.sym} 1400 640 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1400 680 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1600 640 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1600 680 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l197 lab=q2_5}
C {devices/lab_pin.sym} 1600 600 0 1 {name=l198 lab=qb2_5}
C {bitcell_ratio.sym} 1800 600 0 0 {name=xr2_6}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l199 lab=BL6}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l200 lab=BLB6}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l201 lab=WL2}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1900 640 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 1900 680 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l206 lab=q2_6}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l207 lab=qb2_6}
C {bitcell_ratio.sym} 2100 600 0 0 {name=xr2_7}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l208 lab=BL7}
C {devices/lab_pin.sym} 2200 520 0 1 {name=l209 lab=BLB7}
C {devices/lab_pin.sym} 2000 560 0 0 {name=l210 lab=WL2}
C {devices/lab_pin.sym} 2000 640 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 2200 640 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2200 680 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l215 lab=q2_7}
C {devices/lab_pin.sym} 2200 600 0 1 {name=l216 lab=qb2_7}
T {tile_ratio} 0 -800 0 0 0.6 0.6 {}
T {Written by sustainbitcells/array.py from bitcell.sym; do not edit.} 0 -740 0 0 0.3 0.3 {}
