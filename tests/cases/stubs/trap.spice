* Test stub: a series L-C trap at 450 kHz behind 1 kOhm, buffered to vout
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
rseries vin trap 1k
rtrap trap trap_l 50
ltrap trap_l trap_c 2.5m
ctrap trap_c vss 50p
bout vout vss v = v(trap)
riref iref vss 100k
.ends doorway_biquad
