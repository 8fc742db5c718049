* Input range of one mode: harmonics of vout and the headroom of the buffer at one swing, code 8
* Each mode plays the tone at which its nodes swing most: AP and DT at f0, BS and HPZ+ at f0/8
* (n3 carries twice the input in HPZ+), HP1, HP2 and HPZ at 4 f0.
.include fixture.inc

* swing is peak to peak at the source; play_mode is the mode under test
.param vdd=1.2 mode=2 code=8 play_mode=6 swing=100m ftone=450k
.csparam swing={swing}
.csparam play_mode={play_mode}
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1 sin({vcm} {swing/2} {ftone})
rsig sig vin 1k

.control
set num_threads=1

* Find f0 on the second-order high-pass
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
let f0_hz = -1
meas ac f0_hz when phase_deg=90
if f0_hz <= 0
  echo "error: no f0 found in second-order high-pass"
  quit 1
end
if play_mode < 0 or play_mode > 6
  echo "error: play_mode is not a mode"
  quit 1
end

* Tone of each mode as a fraction of f0, in mode order DT HP1 HP2 BS HPZ HPZ+ AP
* The window's figures go in the constant plot, which every later plot sees.
set f0_value = "$&f0_hz"
setplot const
let f0_hz = $f0_value
compose ratios values 1 4 4 0.125 4 0.125 1
let tone_hz = ratios[play_mode]*f0_hz
let periods = 8
if tone_hz < f0_hz
  let periods = 4
end
let window_start = 5e-6
let window_stop = window_start + periods/tone_hz
let time_step = 1/(120*tone_hz)
set mode_value = "$&play_mode"
set tone_value = "$&tone_hz"
set start_value = "$&window_start"
set stop_value = "$&window_stop"
set step_value = "$&time_step"
alterparam mode = $mode_value
alterparam ftone = $tone_value
reset

* PSP's vsat is Vds - Vdsat in the device's own polarity, positive in saturation for both types.
* A reset drops the saved device values, so the list follows it.
save v(vout) v(vin) v(xdut.n3) v(xdut.xfilter.n2) v(xdut.xfilter.n4)
save @n.xdut.xbuffer.xmtail.nsg13_lv_nmos[vsat]
save @n.xdut.xbuffer.xmp.nsg13_lv_nmos[vsat] @n.xdut.xbuffer.xmn.nsg13_lv_nmos[vsat]
save @n.xdut.xbuffer.xmlo.nsg13_lv_pmos[vsat]
save @n.xdut.xbuffer.xmout.nsg13_lv_pmos[vsat] @n.xdut.xbuffer.xmsink.nsg13_lv_nmos[vsat]
tran $step_value $stop_value 0 $step_value

* Headroom of the buffer and swing of the filter nodes over the window
* Every reading starts at 1e99, which the check below refuses, because a failed meas keeps its old value.
foreach name tail_least pair_least load_least source_least sink_least n2_low n2_high n3_low n3_high n4_low n4_high
  let $name = 1e99
end
let tail_sat = @n.xdut.xbuffer.xmtail.nsg13_lv_nmos[vsat]
let pair_sat = min(@n.xdut.xbuffer.xmp.nsg13_lv_nmos[vsat], @n.xdut.xbuffer.xmn.nsg13_lv_nmos[vsat])
let load_sat = @n.xdut.xbuffer.xmlo.nsg13_lv_pmos[vsat]
let source_sat = @n.xdut.xbuffer.xmout.nsg13_lv_pmos[vsat]
let sink_sat = @n.xdut.xbuffer.xmsink.nsg13_lv_nmos[vsat]
meas tran tail_least min tail_sat from=$start_value to=$stop_value
meas tran pair_least min pair_sat from=$start_value to=$stop_value
meas tran load_least min load_sat from=$start_value to=$stop_value
meas tran source_least min source_sat from=$start_value to=$stop_value
meas tran sink_least min sink_sat from=$start_value to=$stop_value
meas tran n2_low min v(xdut.xfilter.n2) from=$start_value to=$stop_value
meas tran n2_high max v(xdut.xfilter.n2) from=$start_value to=$stop_value
meas tran n3_low min v(xdut.n3) from=$start_value to=$stop_value
meas tran n3_high max v(xdut.n3) from=$start_value to=$stop_value
meas tran n4_low min v(xdut.xfilter.n4) from=$start_value to=$stop_value
meas tran n4_high max v(xdut.xfilter.n4) from=$start_value to=$stop_value
let worst = 0
foreach name tail_least pair_least load_least source_least sink_least n2_low n2_high n3_low n3_high n4_low n4_high
  let worst = max(worst, abs($name))
end
if worst > 1e90
  echo "error: a reading of the headroom or the node swings failed"
  quit 1
end
let tail_margin_mv = 1000*tail_least
let buffer_margin_mv = 1000*min(min(min(tail_least, pair_least), min(load_least, source_least)), sink_least)
let n2_swing_mvpp = 1000*(n2_high - n2_low)
let n3_swing_mvpp = 1000*(n3_high - n3_low)
let n4_swing_mvpp = 1000*(n4_high - n4_low)
let n3_low_v = n3_low
let n3_high_v = n3_high
print tail_margin_mv buffer_margin_mv n2_swing_mvpp n3_swing_mvpp n4_swing_mvpp n3_low_v n3_high_v

* Harmonics of vout on a uniform grid of exactly 120 points a period
* The steps of the transient are uneven, and an average over them reads harmonics near -50 dBc
* that are not in the waveform, so the window is resampled at the step of the tran line.
linearize v(vout)
let first_index = ceil(window_start/time_step - 1e-6)
let last_index = first_index + 120*periods - 1
set first_value = "$&first_index"
set last_value = "$&last_index"
let window_time = time[$first_value,$last_value]
let window_wave = v(vout)[$first_value,$last_value]
let window_wave = window_wave - mean(window_wave)
let grid_error = abs(window_time[120*periods - 1] - window_time[0] - (120*periods - 1)*time_step)
if grid_error > 0.01*time_step
  echo "error: the window is not on a uniform grid"
  quit 1
end
let peaks = 1e99*unitvec(5)
let harmonic = 1
while harmonic <= 5
  let in_phase = mean(window_wave*cos(2*pi*harmonic*tone_hz*window_time))
  let quadrature = mean(window_wave*sin(2*pi*harmonic*tone_hz*window_time))
  let peaks[harmonic - 1] = 2*sqrt(in_phase^2 + quadrature^2)
  let harmonic = harmonic + 1
end

* Check that every harmonic was read
if vecmax(peaks) > 1e90 or peaks[0] <= 0
  echo "error: a reading of the harmonics failed"
  quit 1
end

* Report
let f0_khz = f0_hz/1000
let tone_khz = tone_hz/1000
let swing_mvpp = 1000*swing
let gain_db = 20*log10(peaks[0]/(swing/2))
let hd2_dbc = 20*log10(peaks[1]/peaks[0])
let hd3_dbc = 20*log10(peaks[2]/peaks[0])
let harmonic_dbc = 20*log10(vecmax(peaks[1,4])/peaks[0])
print play_mode f0_khz tone_khz swing_mvpp gain_db hd2_dbc hd3_dbc harmonic_dbc
.endc
.end
