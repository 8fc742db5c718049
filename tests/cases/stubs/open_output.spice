* Test stub: vout left unconnected
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
riref iref vss 100k
.ends doorway_biquad
