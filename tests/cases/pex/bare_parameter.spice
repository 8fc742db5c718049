* a parameter without a value
.subckt pair d1 g1 s1 vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=1u pre_layout
.ends pair
