* filter_caps stub without C1
.subckt filter_caps n1 n2 n3 c2_bottom vcm vss
c2 n2 c2_bottom 10p
cvcm vcm vss 2p
cn1 n1 vss 300f
.ends filter_caps
