* f0 at every code
.include fixture.inc

.param vdd=1.2 mode=2 code=0
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1
let f0_khz = vector(16)
let index = 0

* Sweep the code
while index < 16
  let bit3 = floor(index/8)
  let bit2 = floor(index/4) - 2*floor(index/8)
  let bit1 = floor(index/2) - 2*floor(index/4)
  let bit0 = index - 2*floor(index/2)
  alter vcode3_level dc = $&bit3
  alter vcode2_level dc = $&bit2
  alter vcode1_level dc = $&bit1
  alter vcode0_level dc = $&bit0
  ac dec 40 60k 3meg
  let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
  meas ac f0_hz when phase_deg=90
  set f0_value = "$&f0_hz"
  setplot const
  let f0_khz[index] = $f0_value/1000
  let index = index + 1
end

* Report the steps
print f0_khz
let step_pct = 100*(f0_khz[1,15]/f0_khz[0,14] - 1)
print step_pct
let step_max_pct = vecmax(step_pct)
let step_min_pct = vecmin(step_pct)
let code8_khz = f0_khz[8]
print step_max_pct step_min_pct code8_khz
.endc
.end
