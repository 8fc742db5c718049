* A floating-node resistor that does not go to ground
.subckt top a vss
X0 a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Rfloat0 piece a 1e15
.ends top
