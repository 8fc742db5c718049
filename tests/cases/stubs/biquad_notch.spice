* Test stub: the ideal biquad with a band-stop gain of its own and a loss on n2, which sets the notch depth
.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss
.param gm=20u half=0.5 double=2 keeper=0.02 out_gain=1 notch_gain=1.02 loss=5meg

* Decode the mode pins
bmode mode vss v = 4*u(v(mode2) - 0.6) + 2*u(v(mode1) - 0.6) + u(v(mode0) - 0.6)
bon1 on1 vss v = u(v(mode) - 0.5)*u(6.5 - v(mode))
bon2 on2 vss v = u(v(mode) - 1.5)*u(6.5 - v(mode)) + keeper*u(v(mode) - 0.5)*u(1.5 - v(mode))
bon3 on3 vss v = u(v(mode) - 5.5)*u(6.5 - v(mode))
bondt ondt vss v = u(0.5 - v(mode)) + u(v(mode) - 6.5)
bgain gain vss v = notch_gain*u(v(mode) - 2.5)*u(3.5 - v(mode)) + half*u(v(mode) - 3.5)*u(4.5 - v(mode)) + double*u(v(mode) - 4.5)*u(5.5 - v(mode)) + u(v(mode) - 5.5)*u(6.5 - v(mode))

* Filter
c1 vin n3 5p
c2 n2 vss 10p
bota1 vss n3 i = gm*v(on1)*(v(n2) - v(n3))
bota2 vss n2 i = gm*v(on2)*(v(n4) - v(n3))
bota3 vss n3 i = gm*v(on3)*(v(vcm) - v(vin))
bkeep vss n3 i = gm*v(ondt)*(v(vin) - v(n3))
bvga n4 vss v = v(vcm) + v(gain)*(v(vin) - v(vcm))
rhold2 n2 vcm 1t
rloss n2 vss {loss}
rhold3 n3 vcm 1t

* Output and bias pin
bout vout vss v = v(vcm) + out_gain*(v(n3) - v(vcm))
riref iref vss 100k
.ends doorway_biquad
