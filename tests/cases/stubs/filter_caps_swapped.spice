* filter_caps stub with the sizes of C1 and C2 exchanged
.subckt filter_caps n1 n2 n3 c2_bottom vcm vss
c1 n3 n1 7p
c2 n2 c2_bottom 2p
cvcm vcm vss 2p
.ends filter_caps
