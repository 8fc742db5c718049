* Whole cell with a capacitor that has no value
.subckt doorway_biquad vin vss
C0 vin vss
.ends doorway_biquad
