* four fingers of one pair side, a dummy and a second gate
.subckt pair d1 g1 s1 g2 vdd vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=1u pre_layout=0
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=1u l=1u pre_layout=0
X2 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u
+ l=1u pre_layout=0
X3 s1 g1 d1 vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=1u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.9n ps=8m w=0.5u l=2u pre_layout=0
X5 d1 g2 s1 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=1u pre_layout=0
X6 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=2u pre_layout=0
X7 vdd g1 vdd vdd sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=1u pre_layout=0
X8 d1 g1 vss rppd l=20u w=0.5u b=0
Cw0 d1 g1 1.5e-16
Cw1 s1 0 2.5e-16
.ends pair
