* Direct-transfer output offset
.include fixture.inc

.param vdd=1.2 mode=0 code=0
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm}
rsig sig vin 1k

.control
set num_threads=1
op
let offset_mv = 1000*(v(vout) - v(vin))
print offset_mv
.endc
.end
