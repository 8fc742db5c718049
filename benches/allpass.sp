* All-pass gain at f0, code 8
.include fixture.inc

.param vdd=1.2 mode=6 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Find f0 on the second-order high-pass
alterparam mode=2
reset
ac dec 40 150k 1.5meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_hz when phase_deg=90
let pass_hz = 10*f0_hz
set f0_value = "$&f0_hz"
set pass_value = "$&pass_hz"

* Compare the all-pass gain at f0 with the 10 f0 passband
alterparam mode=6
reset
ac lin 1 $pass_value $pass_value
let gain_pass = mag(v(xdut.n3)/v(vin))
set gain_pass_value = "$&gain_pass"
ac lin 1 $f0_value $f0_value
let gain_f0 = mag(v(xdut.n3)/v(vin))
let gain_at_f0_db = 20*log10(gain_f0/$gain_pass_value)
print gain_at_f0_db
.endc
.end
