* Test stub for bench input_range: the polynomial stub with the buffer tail device missing
* (it is named xmissing), so the bench must fail
.lib cornerMOSlv.lib mos_tt

* vout = vcm + x + k2 x^2 + k3 x^3, with x = v(vin) - vcm
.param k2=2 k3=100 tail_level=0.35

.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
bout vout vss v = v(vcm) + (v(vin) - v(vcm)) + k2*(v(vin) - v(vcm))*(v(vin) - v(vcm)) + k3*(v(vin) - v(vcm))*(v(vin) - v(vcm))*(v(vin) - v(vcm))
rin vin vss 1g
riref iref vss 100k

* High-pass s2LC/(s2LC + sL/R + 1) with f0 = 450.2 kHz and Q = 0.707, for the f0 search
bcopy copy vss v = v(vin) - v(vcm)
chigh copy n3 50p
lhigh n3 vss 2.5m
rhigh n3 vss 5k

xfilter vin vcm vss filter_nodes
xbuffer vin vcm vdd vss buffer_devices
.ends doorway_biquad

* n2 at 1.5 times the input and n4 at -2 times
.subckt filter_nodes vin vcm vss
bn2 n2 vss v = v(vcm) + 1.5*(v(vin) - v(vcm))
bn4 n4 vss v = v(vcm) - 2*(v(vin) - v(vcm))
.ends filter_nodes

* Each device's drain follows the input with its own gain about its own level
.subckt buffer_devices vin vcm vdd vss
vgate_n gate_n vss 0.7
vgate_p gate_p vss 0.5
btail tail vss v = tail_level + 1*(v(vin) - v(vcm))
xmissing tail gate_n vss vss sg13_lv_nmos w=2u l=2u
bpair_p pair_p vss v = 0.55 - 1*(v(vin) - v(vcm))
xmp pair_p gate_n vss vss sg13_lv_nmos w=2u l=2u
bpair_n pair_n vss v = 0.6 + 3*(v(vin) - v(vcm))
xmn pair_n gate_n vss vss sg13_lv_nmos w=2u l=2u
bload load vss v = 0.7 + 1*(v(vin) - v(vcm))
xmlo load gate_p vdd vdd sg13_lv_pmos w=2u l=2u
bsource source vss v = 0.6 - 2*(v(vin) - v(vcm))
xmout source gate_p vdd vdd sg13_lv_pmos w=2u l=2u
bsink sink vss v = 0.5 + 2*(v(vin) - v(vcm))
xmsink sink gate_n vss vss sg13_lv_nmos w=2u l=2u
.ends buffer_devices
