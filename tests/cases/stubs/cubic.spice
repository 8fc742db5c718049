* Test stub: memoryless cubic from vin to vout, k3 = 100 per V2, and an RLC high-pass at 450 kHz on n3
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vcm) + (v(vin) - v(vcm)) + 100*(v(vin) - v(vcm))*(v(vin) - v(vcm))*(v(vin) - v(vcm))
rin vin vss 1g
riref iref vss 100k

* High-pass for the f0 search, s2LC/(s2LC + sL/R + 1)
bcopy copy vss v = v(vin) - v(vcm)
chigh copy n3 50p
lhigh n3 vss 2.5m
rhigh n3 vss 5k
.ends doorway_biquad
