* All-pass gain at f0, code 8
.include fixture.inc

.param vdd=1.2 mode=6 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Step gmin by a factor of 3 rather than 10
* Over mismatch samples at the three corners the stepping then took about a sixth fewer Newton
* iterations. The option stays out of the sign-off's own, because the VGA loop bench fails its
* gmin stepping with it.
option gminfactor=3

* Find f0 on the second-order high-pass
alter vmode2_level dc=0
alter vmode1_level dc=1
alter vmode0_level dc=0
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
let f0_hz = -1
meas ac f0_hz when phase_deg=90
if f0_hz < 0
  echo "error: no f0 found in second-order high-pass"
  quit 1
end
let pass_hz = 10*f0_hz
set f0_value = "$&f0_hz"
set pass_value = "$&pass_hz"

* Compare the all-pass gain at f0 with the 10 f0 passband
* One linear sweep of three points, from f0 to 19 f0, lands on f0 and on 10 f0 from one
* operating point (ngspice gives a single point for a sweep of two).
let sweep_stop = 2*pass_hz - f0_hz
set stop_value = "$&sweep_stop"
alter vmode2_level dc=1
alter vmode1_level dc=1
alter vmode0_level dc=0
ac lin 3 $f0_value $stop_value
let grid_check = abs(real(frequency[0])/$f0_value - 1) + abs(real(frequency[1])/$pass_value - 1)
* The frequencies pass through printed values, so they land within a few parts in 1e6.
if grid_check > 1e-4
  echo "error: the sweep misses f0 or 10 f0"
  quit 1
end
let gain = mag(v(xdut.n3)/v(vin))
let gain_at_f0_db = 20*log10(gain[0]/gain[1])
print gain_at_f0_db
.endc
.end
