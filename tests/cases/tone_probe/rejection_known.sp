* Tone probe case: the pilot passes at 0.25 and the passband tone at 1
.include ../../../benches/tone_probe.inc
vref ref 0 0.6
.param fpilot=450k
vpilot pilot 0 sin(0 10m {fpilot} 0 0 20)
vpass pass 0 sin(0 10m {10*fpilot} 0 0 70)
bsig sig 0 v = 0.6 + v(pilot) + v(pass)
bout out 0 v = 0.6 + {pilot_gain}*v(pilot) + {pass_gain}*v(pass)
.param pilot_gain=0.25 pass_gain=1
xpilot_in sig ref pilot_in_i pilot_in_q tone_probe freq={fpilot}
xpilot_out out ref pilot_out_i pilot_out_q tone_probe freq={fpilot}
xpass_in sig ref pass_in_i pass_in_q tone_probe freq={10*fpilot}
xpass_out out ref pass_out_i pass_out_q tone_probe freq={10*fpilot}
.control
set num_threads=1
tran 2n 28.889u 0 2n
meas tran pilot_in_c avg v(pilot_in_i) from=20u to=28.889u
meas tran pilot_in_s avg v(pilot_in_q) from=20u to=28.889u
meas tran pilot_out_c avg v(pilot_out_i) from=20u to=28.889u
meas tran pilot_out_s avg v(pilot_out_q) from=20u to=28.889u
meas tran pass_in_c avg v(pass_in_i) from=20u to=28.889u
meas tran pass_in_s avg v(pass_in_q) from=20u to=28.889u
meas tran pass_out_c avg v(pass_out_i) from=20u to=28.889u
meas tran pass_out_s avg v(pass_out_q) from=20u to=28.889u
let pilot_gain = sqrt(pilot_out_c^2 + pilot_out_s^2)/sqrt(pilot_in_c^2 + pilot_in_s^2)
let pass_gain = sqrt(pass_out_c^2 + pass_out_s^2)/sqrt(pass_in_c^2 + pass_in_s^2)
let rejection_db = 20*log10(pass_gain/pilot_gain)
print rejection_db
.endc
.end
