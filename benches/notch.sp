* Band-stop notch depth and position at code 8
.include fixture.inc

.param vdd=1.2 mode=3 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Find f0 on the second-order high-pass
alterparam mode=2
reset
ac dec 40 80k 2.5meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_hz when phase_deg=90
let search_low = 0.94*f0_hz
let search_high = 1.06*f0_hz
let pass_hz = 10*f0_hz
set f0_value = "$&f0_hz"
set low_value = "$&search_low"
set high_value = "$&search_high"
set pass_value = "$&pass_hz"

* Read the passband at 10 f0 on the band-stop response
alterparam mode=3
reset
ac lin 1 $pass_value $pass_value
let pass_mag = mag(v(xdut.n3)/v(vin))
set pass_mag_value = "$&pass_mag"

* Search the notch in 0.2% steps within 6% of f0
ac lin 61 $low_value $high_value
let ratio_mag = mag(v(xdut.n3)/v(vin))
meas ac notch_hz min_at ratio_mag from=$low_value to=$high_value
meas ac notch_mag min ratio_mag from=$low_value to=$high_value
let depth_db = 20*log10($pass_mag_value/notch_mag)
let notch_error_pct = 100*(notch_hz/$f0_value - 1)
print depth_db notch_error_pct
.endc
.end
