* buffer: 0.25 fF on its input
.subckt buffer inp vss
C0 inp vss 0.25e-15
.ends buffer
