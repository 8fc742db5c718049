* filter_caps stub with known capacitors and couplings that the bench must not read
.subckt filter_caps n1 n2 n3 c2_bottom vcm vss
c1 n3 n1 2p
c2 n2 c2_bottom 7p
cvcm vcm vss 2p
cn2n3 n2 n3 50f
cn1n2 n1 n2 30f
cn3bottom n3 c2_bottom 60f
cn1bottom n1 c2_bottom 40f
cn1 n1 vss 300f
cn2 n2 vss 80f
cn3 n3 vss 90f
cbottom c2_bottom vss 200f
.ends filter_caps
