magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 20 100
<< properties >>
string FIXED_BBOX 0 0 20 100
<< end >>
