* Test stub: vout ramps by 1 mV/us once the mode0 pin rises
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vcm) + 1e3*max(time - 200e-6, 0)*v(mode0)/v(vdd)
riref iref vss 100k
.ends doorway_biquad
