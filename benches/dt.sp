* Direct-transfer gain from 1 kHz to 10 f0
.include fixture.inc

.param vdd=1.2 mode=2 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Read f0 in second-order high-pass on the same sample
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
let f0_hz = -1
meas ac f0_hz when phase_deg=90
if f0_hz < 0
  echo "error: no f0 found in second-order high-pass"
  quit 1
end
let stop_hz = 10*f0_hz
set stop_value = "$&stop_hz"
set f0_value = "$&f0_hz"

* Sweep direct transfer up to 10 f0
alter vmode2_level dc=0
alter vmode1_level dc=0
alter vmode0_level dc=0
ac dec 20 1k $stop_value
let gain_db = db(v(vout)/v(sig))
let filter_phase = abs(180/pi*cph(v(xdut.n3)/v(vin)))
meas ac gain_min_db min gain_db from=1k to=$stop_value
meas ac gain_max_db max gain_db from=1k to=$stop_value

* Read the largest phase error of v(n3)/v(n1) in the band
meas ac phase_max_deg max filter_phase from=1k to=$stop_value
let f0_khz = $f0_value/1000
print f0_khz
.endc
.end
