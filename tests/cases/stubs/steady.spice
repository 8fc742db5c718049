* Test stub: vout at vcm whatever the mode pins do
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vcm)
riref iref vss 100k
.ends doorway_biquad
