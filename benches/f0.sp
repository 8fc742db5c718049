* f0 at the lowest and highest code
.include fixture.inc

.param vdd=1.2 mode=2 code=0
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Read f0 at code 0
alter vcode3_level dc=0
alter vcode2_level dc=0
alter vcode1_level dc=0
alter vcode0_level dc=0
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_low_hz when phase_deg=90
set f0_low_value = "$&f0_low_hz"

* Read f0 at code 15
alter vcode3_level dc=1
alter vcode2_level dc=1
alter vcode1_level dc=1
alter vcode0_level dc=1
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_high_hz when phase_deg=90
let f0_low_khz = $f0_low_value/1000
let f0_high_khz = f0_high_hz/1000
print f0_low_khz f0_high_khz
.endc
.end
