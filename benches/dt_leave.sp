* Settling after leaving direct transfer for band-stop
.include fixture.inc

.param vdd=1.2 mode=0 mode_after=3 tmode=200u code=0
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm}
rsig sig vin 1k

.control
set num_threads=1

* Keep only the vectors that the readings use
save v(vout) v(vcm)

* Dwell in direct transfer, then change the mode pins at 200 us
* The dwell has no event, so 1 us steps cost little. The pin edge is a breakpoint,
* and the step control refines the steps after it.
tran 100n 240u 0 1u

* Take the final value over the last 10 us and check that vout has settled there
meas tran final_v avg v(vout) from=230u to=240u
meas tran final_low min v(vout) from=230u to=240u
meas tran final_high max v(vout) from=230u to=240u
meas tran final_vcm avg v(vcm) from=230u to=240u
let final_spread_mv = 1000*(final_high - final_low)
let final_offset_mv = 1000*(final_v - final_vcm)

* Find the last time vout leaves the 5 mV band after the change
let deviation = abs(v(vout) - final_v)
meas tran worst_dev max deviation from=200u to=240u
let settle_us = -1
let usable = 1
if abs(final_offset_mv) > 100
  echo "error: vout does not settle near vcm"
  let usable = 0
end
if final_spread_mv > 2
  echo "error: vout still moves by more than 2 mV in the last 10 us"
  let usable = 0
end
if usable > 0
  if worst_dev < 5m
    let settle_us = 0
  else
    let last_out = -1
    meas tran last_out when deviation=5m cross=last
    if last_out > 200u
      let settle_us = 1e6*(last_out - 200u)
    else
      echo "error: no 5 mV crossing found after the mode change"
    end
  end
end
if settle_us >= 0
  let worst_dev_mv = 1000*worst_dev
  print final_offset_mv worst_dev_mv final_spread_mv settle_us
end
.endc
.end
