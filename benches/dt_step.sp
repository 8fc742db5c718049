* Direct-transfer response to a 10 mV input step
.include fixture.inc

.param vdd=1.2 mode=0 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} pwl(0 {vcm} 5u {vcm} 5.001u {vcm + 10m})
rsig sig vin 1k

.control
set num_threads=1

* Keep only the vectors that the readings use
save v(vout)
tran 100n 80u 0 100n
meas tran before_v avg v(vout) from=3u to=5u
let ratio = (v(vout) - before_v)/10m
meas tran least_ratio min ratio from=5.5u to=80u
meas tran final_ratio avg ratio from=75u to=80u
.endc
.end
