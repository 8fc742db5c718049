* Whole cell: n1 3 fF, n3 2 fF with 1 fF coupling to n2, n2 1.5 fF, n4 0.5 fF
.subckt doorway_biquad vin vss
C0 vin vss 3e-15
C1 n3 vss 1e-15
C2 n3 xfilter_n2 1e-15
C3 xfilter_n2 vss 0.5e-15
C4 xfilter_n4 vss 0.5e-15
.ends doorway_biquad
