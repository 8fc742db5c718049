* HD3 in second-order high-pass at 4 f0, code 8
.include fixture.inc
.include tone_probe.inc

.param vdd=1.2 mode=2 code=8 ftone=1.8meg amplitude=20m
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} sin({vcm} {amplitude} {ftone})
rsig sig vin 1k

xfundamental vout vcm_drive fundamental_i fundamental_q tone_probe freq={ftone}
xthird vout vcm_drive third_i third_q tone_probe freq={3*ftone}

.control
set num_threads=1

* Settle 5 us, then read ten periods at 40 mVpp
tran 5n 10.5556u 0 5n
meas tran fundamental_c avg v(fundamental_i) from=5u to=10.5556u
meas tran fundamental_s avg v(fundamental_q) from=5u to=10.5556u
meas tran third_c avg v(third_i) from=5u to=10.5556u
meas tran third_s avg v(third_q) from=5u to=10.5556u
let hd3_db = 20*log10(sqrt(third_c^2 + third_s^2)/sqrt(fundamental_c^2 + fundamental_s^2))
set hd3_40_value = "$&hd3_db"

* Repeat at 100 mVpp
alterparam amplitude=50m
reset
tran 5n 10.5556u 0 5n
meas tran fundamental_c avg v(fundamental_i) from=5u to=10.5556u
meas tran fundamental_s avg v(fundamental_q) from=5u to=10.5556u
meas tran third_c avg v(third_i) from=5u to=10.5556u
meas tran third_s avg v(third_q) from=5u to=10.5556u
let hd3_100mvpp_dbc = 20*log10(sqrt(third_c^2 + third_s^2)/sqrt(fundamental_c^2 + fundamental_s^2))
let hd3_40mvpp_dbc = $hd3_40_value
print hd3_40mvpp_dbc hd3_100mvpp_dbc
.endc
.end
