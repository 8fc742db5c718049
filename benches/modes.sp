* Every mode against its ideal K(s), code 8
.include fixture.inc

.param vdd=1.2 mode=2 code=8
vdd vdd 0 {vdd}
vsig sig 0 dc {vcm} ac 1
rsig sig vin 1k

.control
set num_threads=1

* Find f0 on the second-order high-pass
alter vmode2_level dc=0
alter vmode1_level dc=1
alter vmode0_level dc=0
ac dec 40 60k 3meg
let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))
meas ac f0_hz when phase_deg=90
let grid_low = f0_hz/10
let grid_high = 10*f0_hz
set f0_value = "$&f0_hz"
set low_value = "$&grid_low"
set high_value = "$&grid_high"

* Read the second-order high-pass on the grid f0/10 to 10 f0
* Ten points a decade put f0 at index 10 and 10 f0 at index 20.
ac dec 10 $low_value $high_value
let grid_check = abs(real(frequency[10])/$f0_value - 1) + abs(real(frequency[20])/(10*$f0_value) - 1)
if grid_check > 1e-4
  echo "error: the grid misses f0 or 10 f0"
  quit 1
end
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let poles = s*s + s*w0/sqrt(0.5) + w0*w0
let measured = v(xdut.n3)/v(vin)
let ideal = s*s/poles
let hp2_error = vecmax(mag(measured - ideal))
let chain_db = db(v(vout)/v(sig))
let pass_hp2_db = chain_db[20]
set hp2_error_value = "$&hp2_error"
set pass_hp2_value = "$&pass_hp2_db"

* Read the band-stop
alter vmode2_level dc=0
alter vmode1_level dc=1
alter vmode0_level dc=1
ac dec 10 $low_value $high_value
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let poles = s*s + s*w0/sqrt(0.5) + w0*w0
let measured = v(xdut.n3)/v(vin)
let ideal = (s*s + w0*w0)/poles
let bs_error = vecmax(mag(measured - ideal))
set bs_error_value = "$&bs_error"

* Read the all-pass
alter vmode2_level dc=1
alter vmode1_level dc=1
alter vmode0_level dc=0
ac dec 10 $low_value $high_value
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let poles = s*s + s*w0/sqrt(0.5) + w0*w0
let measured = v(xdut.n3)/v(vin)
let ideal = (s*s - s*w0/sqrt(0.5) + w0*w0)/poles
let ap_error = vecmax(mag(measured - ideal))
set ap_error_value = "$&ap_error"

* Read the first-order high-pass against a section with its corner at sqrt(2) f0
alter vmode2_level dc=0
alter vmode1_level dc=0
alter vmode0_level dc=1
ac dec 10 $low_value $high_value
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let ideal = s/(s + sqrt(2)*w0)
let measured = v(xdut.n3)/v(vin)
let hp1_error = vecmax(mag(measured - ideal))
let shape_db = db(measured) - db(measured[20]) - db(ideal) + db(ideal[20])
let hp1_shape_low_db = shape_db[0]
let hp1_shape_f0_db = shape_db[10]
let chain_db = db(v(vout)/v(sig))
let pass_hp1_db = chain_db[20]
set hp1_error_value = "$&hp1_error"
set hp1_low_value = "$&hp1_shape_low_db"
set hp1_f0_value = "$&hp1_shape_f0_db"
set pass_hp1_value = "$&pass_hp1_db"

* Read HPZ, zero expected at f0/sqrt(2)
alter vmode2_level dc=1
alter vmode1_level dc=0
alter vmode0_level dc=0
ac dec 10 $low_value $high_value
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let poles = s*s + s*w0/sqrt(0.5) + w0*w0
let measured = v(xdut.n3)/v(vin)
let ideal = (s*s + 0.5*w0*w0)/poles
let hpz_error = vecmax(mag(measured - ideal))
let pass_n3 = mag(measured[20])
let chain_db = db(v(vout)/v(sig))
let pass_hpz_db = chain_db[20]
set hpz_error_value = "$&hpz_error"
set hpz_pass_n3 = "$&pass_n3"
set pass_hpz_value = "$&pass_hpz_db"
let zero_expected = $f0_value/sqrt(2)
let zero_low = 0.9*zero_expected
let zero_high = 1.1*zero_expected
set zero_value = "$&zero_expected"
set zero_low_value = "$&zero_low"
set zero_high_value = "$&zero_high"
ac lin 101 $zero_low_value $zero_high_value
let zero_mag = mag(v(xdut.n3)/v(vin))
meas ac hpz_zero_hz min_at zero_mag from=$zero_low_value to=$zero_high_value
meas ac hpz_zero_min min zero_mag from=$zero_low_value to=$zero_high_value
let hpz_zero_error_pct = 100*(hpz_zero_hz/$zero_value - 1)
let hpz_depth_db = 20*log10($hpz_pass_n3/hpz_zero_min)
set hpz_zero_value = "$&hpz_zero_error_pct"
set hpz_depth_value = "$&hpz_depth_db"

* Read HPZ+, zero expected at sqrt(2) f0
alter vmode2_level dc=1
alter vmode1_level dc=0
alter vmode0_level dc=1
ac dec 10 $low_value $high_value
let s = 2*pi*j(real(frequency))
let w0 = 2*pi*$f0_value
let poles = s*s + s*w0/sqrt(0.5) + w0*w0
let measured = v(xdut.n3)/v(vin)
let ideal = (s*s + 2*w0*w0)/poles
let hpzp_error = vecmax(mag(measured - ideal))
let pass_n3 = mag(measured[20])
let chain_db = db(v(vout)/v(sig))
let pass_hpzp_db = chain_db[20]
set hpzp_error_value = "$&hpzp_error"
set hpzp_pass_n3 = "$&pass_n3"
set pass_hpzp_value = "$&pass_hpzp_db"
let zero_expected = sqrt(2)*$f0_value
let zero_low = 0.9*zero_expected
let zero_high = 1.1*zero_expected
set zero_value = "$&zero_expected"
set zero_low_value = "$&zero_low"
set zero_high_value = "$&zero_high"
ac lin 101 $zero_low_value $zero_high_value
let zero_mag = mag(v(xdut.n3)/v(vin))
meas ac hpzp_zero_hz min_at zero_mag from=$zero_low_value to=$zero_high_value
meas ac hpzp_zero_min min zero_mag from=$zero_low_value to=$zero_high_value
let hpzp_zero_error_pct = 100*(hpzp_zero_hz/$zero_value - 1)
let hpzp_depth_db = 20*log10($hpzp_pass_n3/hpzp_zero_min)

* Report every mode
let f0_khz = $f0_value/1000
let hp2_error = $hp2_error_value
let bs_error = $bs_error_value
let ap_error = $ap_error_value
let hp1_error = $hp1_error_value
let hpz_error = $hpz_error_value
let hpzp_error = $hpzp_error_value
let pass_hpzp_db = $pass_hpzp_value
let hp1_shape_low_db = $hp1_low_value
let hp1_shape_f0_db = $hp1_f0_value
let hpz_zero_error_pct = $hpz_zero_value
let hpz_depth_db = $hpz_depth_value
let pass_hp1_db = $pass_hp1_value
let pass_hp2_db = $pass_hp2_value
let pass_hpz_db = $pass_hpz_value
print f0_khz
print hp1_error hp2_error bs_error ap_error hpz_error hpzp_error
print hp1_shape_low_db hp1_shape_f0_db
print hpz_zero_error_pct hpz_depth_db hpzp_zero_error_pct hpzp_depth_db
print pass_hp1_db pass_hp2_db pass_hpz_db pass_hpzp_db
.endc
.end
