* Tone probe case: 1 mV at 1.8 MHz and 10 mV at 5.4 MHz
.include ../../../benches/tone_probe.inc
vref ref 0 0.6
.param ftone=1.8meg
vfund a 0 sin(0.6 1m {ftone})
vthird out a sin(0 10m {3*ftone} 0 0 37)
xfundamental out ref fundamental_i fundamental_q tone_probe freq={ftone}
xthird out ref third_i third_q tone_probe freq={3*ftone}
.control
set num_threads=1
tran 1n 15.5556u 0 1n
meas tran fundamental_c avg v(fundamental_i) from=10u to=15.5556u
meas tran fundamental_s avg v(fundamental_q) from=10u to=15.5556u
meas tran third_c avg v(third_i) from=10u to=15.5556u
meas tran third_s avg v(third_q) from=10u to=15.5556u
let hd3_db = 20*log10(sqrt(third_c^2 + third_s^2)/sqrt(fundamental_c^2 + fundamental_s^2))
print hd3_db
.endc
.end
