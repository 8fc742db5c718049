* Band-stop notch depth and position at code 8
.include fixture.inc

.param vdd=1.2 mode=3 code=8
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
ac dec 40 80k 2.5meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
let f0_hz = -1
meas ac f0_hz when phase_deg=90
if f0_hz < 0
  echo "error: no f0 found in second-order high-pass"
  quit 1
end
let sweep_low = f0_hz/10^0.05
let sweep_high = 10.0001*f0_hz
let pass_hz = 10*f0_hz
set f0_value = "$&f0_hz"
set low_value = "$&sweep_low"
set high_value = "$&sweep_high"
set pass_value = "$&pass_hz"

* Sweep the band-stop from 0.89 f0 to 10 f0 at 100 points a decade
* f0 lands on point 5 and 10 f0 on point 105, so that the passband and the notch come from
* one operating point. ngspice fits a whole number of steps between the two ends, rounded down,
* so the sweep stops 1e-5 above 10 f0 to keep its 105 steps.
alter vmode0_level dc=1
ac dec 100 $low_value $high_value
let point_count = length(frequency)
if point_count < 106
  echo "error: the band-stop sweep is short"
  quit 1
end
let grid_check = abs(real(frequency[5])/$f0_value - 1) + abs(real(frequency[105])/$pass_value - 1)
* The frequencies pass through printed values, so they land within a few parts in 1e6.
if grid_check > 1e-4
  echo "error: the sweep misses f0 or 10 f0"
  quit 1
end
let ratio = v(xdut.n3)/v(vin)
let ratio_mag = mag(ratio)
let pass_mag = ratio_mag[105]

* Take the lowest point from 0.91 to 1.10 f0 (points 1 to 9)
let lowest = 1
let index = 2
while index <= 9
  if ratio_mag[index] < ratio_mag[lowest]
    let lowest = index
  end
  let index = index + 1
end
let below_index = lowest - 1
let above_index = lowest + 1
if ratio_mag[below_index] < ratio_mag[lowest] or ratio_mag[above_index] < ratio_mag[lowest]
  echo "error: the notch lies outside 0.91 to 1.10 f0"
  quit 1
end

* Fit a complex quadratic through that point and its two neighbours, over shift = -1 to 1 steps
* The fit follows H itself, because a parabola through |H|^2 misreads a deep notch by several dB.
let below = ratio[below_index]
let centre = ratio[lowest]
let above = ratio[above_index]
let slope = (above - below)/2
let curve = (above + below)/2 - centre

* Find the least magnitude by Newton's method, from the least of the straight line
let shift = -real(conj(centre)*slope)/mag(slope)^2
let iteration = 0
while iteration < 8
  if shift > 1
    let shift = 1
  end
  if shift < -1
    let shift = -1
  end
  let fitted = centre + slope*shift + curve*shift*shift
  let rate = slope + 2*curve*shift
  let bend = mag(rate)^2 + 2*real(conj(fitted)*curve)
  if bend <= 0
    echo "error: the notch fit has no minimum"
    quit 1
  end
  let change = real(conj(fitted)*rate)/bend
  let shift = shift - change
  let iteration = iteration + 1
end
if abs(shift) > 1 or abs(change) > 1e-6
  echo "error: the notch fit finds no minimum between its three points"
  quit 1
end
let notch_mag = mag(centre + slope*shift + curve*shift*shift)
let notch_hz = real(frequency[lowest])*10^(shift/100)

* Report the notch against f0 and the 10 f0 passband
let f0_hz = $f0_value
let depth_db = 20*log10(pass_mag/notch_mag)
let notch_error_pct = 100*(notch_hz/f0_hz - 1)
print notch_hz notch_mag
print depth_db notch_error_pct
.endc
.end
