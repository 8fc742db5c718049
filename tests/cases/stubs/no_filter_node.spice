* Test stub: a wire from vin to vout with no filter node n3
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vin)
rin vin vss 1g
riref iref vss 100k
.ends doorway_biquad
