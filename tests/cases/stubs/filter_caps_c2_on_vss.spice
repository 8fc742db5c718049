* filter_caps stub whose C2 bottom plate is on vss, so nothing returns through c2_bottom
.subckt filter_caps n1 n2 n3 c2_bottom vcm vss
c1 n3 n1 5p
c2 n2 vss 10p
cvcm vcm vss 2p
cbottom c2_bottom vss 200f
.ends filter_caps
