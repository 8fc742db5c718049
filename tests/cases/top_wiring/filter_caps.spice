* filter_caps: 0.5 fF on n1 and n3, none beyond C1 and C2 on n2 but a wire stub
.subckt filter_caps n1 n2 n3 vss
C0 n1 vss 0.5e-15
C1 n2 vss 0.2e-15
C2 n3 vss 0.5e-15
.ends filter_caps
