* Direct-transfer output offset
.include fixture.inc

.param vdd=1.2 mode=0 code=0
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm}
rsig sig vin 1k

.control
set num_threads=1

* Step gmin by a factor of 3 rather than 10
* Over mismatch samples at the three corners the stepping then took about a sixth fewer Newton
* iterations. The option stays out of the sign-off's own, because the VGA loop bench fails its
* gmin stepping with it.
option gminfactor=3

* Read the offset at the operating point
op
let offset_mv = 1000*(v(vout) - v(vin))
print offset_mv
.endc
.end
