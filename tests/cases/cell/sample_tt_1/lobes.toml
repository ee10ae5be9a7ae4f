# Written from a run of benches/cell.py on the extracted bitcell (uniform
# dL = 0.10 um) at tt, sample 1: the butterfly curves beside this file and
# the noise lobes that the bench found from N-curves under series noise.
vdd = 0.6

[ncurve]
hold = [0.208301, 0.181641]
read = [0.181641, 0.158203]
