* Test stub: vout kicked by the mode0 pin and relaxing with 3 us
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bkick kick vss v = 0.1*v(mode0)
ckick kick relax 1n
rrelax relax vss 3k
bout vout vss v = v(vcm) + v(relax)
riref iref vss 100k
.ends doorway_biquad
