* gm_core: 1 fF on each filter node
.subckt gm_core n1 n2 n3 n4 vss
C0 n1 vss 1e-15
C1 n2 vss 1e-15
C2 n3 vss 1e-15
C3 n4 vss 0.1e-15
.ends gm_core
