* HD3 in second-order high-pass at 4 f0, code 8
.include fixture.inc
.include tone_probe.inc

.param vdd=1.2 mode=2 code=8 ftone=1.8meg amplitude=20m
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1 sin({vcm} {amplitude} {ftone})
rsig sig vin 1k

xfundamental vout vcm_drive fundamental_i fundamental_q tone_probe freq={ftone}
xthird vout vcm_drive third_i third_q tone_probe freq={3*ftone}

.control
set num_threads=1

* Find f0 and play the tone at 4 f0
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_hz when phase_deg=90
let tone_hz = 4*f0_hz
let window_stop = 5e-6 + 10/tone_hz
let time_step = 1/(120*tone_hz)
set tone_value = "$&tone_hz"
set stop_value = "$&window_stop"
set step_value = "$&time_step"
alterparam ftone = $tone_value

* Settle 5 us, then read ten periods at 40 mVpp
* A reset drops the list of saved vectors, so the list follows it.
reset
save v(fundamental_i) v(fundamental_q) v(third_i) v(third_q)
tran $step_value $stop_value 0 $step_value
meas tran fundamental_c avg v(fundamental_i) from=5u to=$stop_value
meas tran fundamental_s avg v(fundamental_q) from=5u to=$stop_value
meas tran third_c avg v(third_i) from=5u to=$stop_value
meas tran third_s avg v(third_q) from=5u to=$stop_value
let hd3_db = 20*log10(sqrt(third_c^2 + third_s^2)/sqrt(fundamental_c^2 + fundamental_s^2))
set hd3_40_value = "$&hd3_db"

* Repeat at 100 mVpp
alterparam amplitude=50m
reset
save v(fundamental_i) v(fundamental_q) v(third_i) v(third_q)
tran $step_value $stop_value 0 $step_value
meas tran fundamental_c avg v(fundamental_i) from=5u to=$stop_value
meas tran fundamental_s avg v(fundamental_q) from=5u to=$stop_value
meas tran third_c avg v(third_i) from=5u to=$stop_value
meas tran third_s avg v(third_q) from=5u to=$stop_value
let hd3_100mvpp_dbc = 20*log10(sqrt(third_c^2 + third_s^2)/sqrt(fundamental_c^2 + fundamental_s^2))
let hd3_40mvpp_dbc = $hd3_40_value
let tone_khz = $tone_value/1000
print tone_khz hd3_40mvpp_dbc hd3_100mvpp_dbc
.endc
.end
