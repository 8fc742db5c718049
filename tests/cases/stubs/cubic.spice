* Test stub: memoryless cubic from vin to vout, k3 = 100 per V2
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vcm) + (v(vin) - v(vcm)) + 100*(v(vin) - v(vcm))*(v(vin) - v(vcm))*(v(vin) - v(vcm))
rin vin vss 1g
riref iref vss 100k
.ends doorway_biquad
