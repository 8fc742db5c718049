* Whole cell with the most top-level wiring on n4, the last node
.subckt doorway_biquad vin vss
C0 vin vss 2e-15
C1 n3 vss 1e-15
C2 n3 xfilter_n2 1e-15
C3 xfilter_n2 vss 0.5e-15
C4 xfilter_n4 vss 4.1e-15
.ends doorway_biquad
