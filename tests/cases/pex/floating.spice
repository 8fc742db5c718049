* Floating metal beside a driven net
.subckt top a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw0 a piece 2.0e-16
Cw1 piece b 3.0e-16
Cw2 a vss 1.0e-15
Cw3 tied vss 4.0e-16
Rfloat0 piece 0 1e15
Rfloat1 tied 0 1e15
X1 tied vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends top
