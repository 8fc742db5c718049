* buffer with no capacitance on its input
.subckt buffer inp vss
C0 other vss 0.25e-15
.ends buffer
