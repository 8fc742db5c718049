* Whole-circuit pilot rejection at the notch, code 8
.include fixture.inc
.include tone_probe.inc

.param vdd=1.2 mode=3 code=8 en_start=0 ten=1u fpilot=450k amplitude=10m
vdd vdd 0 {vdd}

* pilot at the notch and a passband tone a decade below it
vpilot sig_pilot 0 dc {vcm} ac 1 sin({vcm} {amplitude} {fpilot})
vpass sig sig_pilot dc 0 sin(0 {amplitude} {fpilot/10})
rsig sig vin 1k

xpilot_in sig vcm_drive pilot_in_i pilot_in_q tone_probe freq={fpilot}
xpilot_out vout vcm_drive pilot_out_i pilot_out_q tone_probe freq={fpilot}
xpass_in sig vcm_drive pass_in_i pass_in_q tone_probe freq={fpilot/10}
xpass_out vout vcm_drive pass_out_i pass_out_q tone_probe freq={fpilot/10}

.control
set num_threads=1

* Find the notch of the whole chain with en high, then refine it in 0.1% steps
alterparam en_start=1
reset
ac dec 40 150k 1.5meg
let chain_mag = mag(v(vout)/v(sig))
meas ac coarse_hz min_at chain_mag from=150k to=1.5meg
let search_low = 0.94*coarse_hz
let search_high = 1.06*coarse_hz
set low_value = "$&search_low"
set high_value = "$&search_high"
ac lin 121 $low_value $high_value
let chain_mag = mag(v(vout)/v(sig))
meas ac notch_hz min_at chain_mag from=$low_value to=$high_value
set notch_value = "$&notch_hz"

* Run both tones, enable edge at 1 us, and read one period of the low tone
alterparam fpilot = $notch_value
alterparam en_start=0
reset

* Keep only the vectors that the readings use
* A reset drops the list of saved vectors, so the list follows it.
save v(pilot_in_i) v(pilot_in_q) v(pilot_out_i) v(pilot_out_q)
save v(pass_in_i) v(pass_in_q) v(pass_out_i) v(pass_out_q)
save v(sig) v(vout)
let stop_time = 20e-6 + 10/$notch_value
set window_stop = "$&stop_time"
set window_start = 20e-6
tran 20n $window_stop 0 20n

* Write the input and output waveforms for the plot of make bandstop
set wr_singlescale
set wr_vecnames
wrdata function_waves.txt v(sig) v(vout)
meas tran pilot_in_c avg v(pilot_in_i) from=$window_start to=$window_stop
meas tran pilot_in_s avg v(pilot_in_q) from=$window_start to=$window_stop
meas tran pilot_out_c avg v(pilot_out_i) from=$window_start to=$window_stop
meas tran pilot_out_s avg v(pilot_out_q) from=$window_start to=$window_stop
meas tran pass_in_c avg v(pass_in_i) from=$window_start to=$window_stop
meas tran pass_in_s avg v(pass_in_q) from=$window_start to=$window_stop
meas tran pass_out_c avg v(pass_out_i) from=$window_start to=$window_stop
meas tran pass_out_s avg v(pass_out_q) from=$window_start to=$window_stop
let pilot_gain = sqrt(pilot_out_c^2 + pilot_out_s^2)/sqrt(pilot_in_c^2 + pilot_in_s^2)
let pass_gain = sqrt(pass_out_c^2 + pass_out_s^2)/sqrt(pass_in_c^2 + pass_in_s^2)
let rejection_db = 20*log10(pass_gain/pilot_gain)
let pilot_khz = $notch_value/1000
print pilot_khz rejection_db
.endc
.end
