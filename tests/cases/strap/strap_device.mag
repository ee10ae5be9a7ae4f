magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 80 260 110 344
<< ndiff >>
rect 30 260 80 344
rect 110 260 160 344
<< poly >>
rect 80 234 110 370
<< metal1 >>
rect 0 60 200 106
rect 0 167 200 213
rect 0 459 200 505
<< labels >>
flabel metal1 90 470 110 490 0 FreeSans 160 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 90 180 110 200 0 FreeSans 160 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 4 73 24 93 0 FreeSans 160 0 0 0 WL
port 3 nsew signal bidirectional
<< end >>
