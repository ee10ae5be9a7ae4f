* matched_pair input offset at equal drain current

* Both drains are held at VDD/2 and both sources at VSS, and one source sweeps
* both gates. The offset is the gate voltage of A less that of B where each
* device carries 460 nA, the current of the nominal pair at tt with its
* gates at 0.45 V. The sweep reaches from 0.2 to 0.8 V because that current
* needs about 0.53 V at ss and -40 C and 0.36 V at ff and 125 C.

Xdut DA DB GA GB S VSS matched_pair

* bias
Vda DA 0 {vdd/2}
Vdb DB 0 {vdd/2}
Vga GA G 0
Vgb GB G 0
Vg G 0 0.45
Vs S 0 0
Vss VSS 0 0

* gate voltage of each device at the bench current
.dc Vg 0.2 0.8 0.5m
.meas dc gate_a when i(Vda)=-460n
.meas dc gate_b when i(Vdb)=-460n
.meas dc pair_offset_mv param='(gate_a - gate_b) * 1000'

.end
