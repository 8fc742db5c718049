* Response of every mode from vin to vout at code 8, written for the datasheet's plot
* Each mode's gain and phase go to the file responses_<mode> in the run's folder.
.include fixture.inc

.param vdd=1.2 mode=2 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

set written = 0
foreach mode_value 0 1 2 3 4 5 6
  alterparam mode=$mode_value
  reset
  ac dec 50 10k 10meg
  let gain_db = db(v(vout)/v(vin))
  let phase_deg = 180/pi*cph(v(vout)/v(vin))
  wrdata responses_$mode_value gain_db phase_deg
  let count = $written + 1
  set written = "$&count"
end
let modes_written = $written
print modes_written
.endc
.end
