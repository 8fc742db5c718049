* Start-up from a supply ramp, band-stop at code 8
.include fixture.inc

.param vdd=1.2 mode=3 code=8
vdd vdd 0 pwl(0 0 10u {vdd})
rsig vcm_drive vin 1k

.control
set num_threads=1

* Keep only the vectors that the readings use
save v(vout)

* Ramp the supply over 10 us and watch vout settle
* At slow_cold and -40 C the extracted whole cell stops with a timestep too small near vcm during
* the ramp when the step may grow to 100 ns, so the step is held to 50 ns.
tran 50n 120u 0 50n
meas tran final_v avg v(vout) from=110u to=120u
let deviation = abs(v(vout) - final_v)
meas tran last_out when deviation=10m cross=last
let after_ramp = last_out - 10u
let settle_us = 1e6*(after_ramp + abs(after_ramp))/2
print settle_us
.endc
.end
