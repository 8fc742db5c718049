* Supply power at code 15 with every block on
.include fixture.inc

.param vdd=1.2 mode=6 code=15
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm}
rsig sig vin 1k

.control
set num_threads=1

* Keep only the vectors that the readings use
save v(vdd) i(vdd)

* Average the supply once the bias has settled
tran 100n 10u 0 100n
meas tran supply_a avg i(vdd) from=5u to=10u
meas tran supply_v avg v(vdd) from=5u to=10u
let power_uw = -1e6*supply_a*supply_v
print power_uw
.endc
.end
