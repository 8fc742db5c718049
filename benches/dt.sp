* Direct-transfer gain from 1 kHz to 10 f0
.include fixture.inc

.param vdd=1.2 mode=0 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1
ac dec 20 1k 4.5meg
let gain_db = db(v(vout)/v(sig))
let filter_phase = abs(180/pi*cph(v(xdut.n3)/v(vin)))
meas ac gain_min_db min gain_db from=1k to=4.5meg
meas ac gain_max_db max gain_db from=1k to=4.5meg
* Locate the keeper corner by the phase bump of v(n3)/v(n1)
meas ac corner_hz max_at filter_phase from=1k to=4.5meg
meas ac phase_max_deg max filter_phase from=1k to=4.5meg
let corner_khz = corner_hz/1000
print corner_khz
.endc
.end
