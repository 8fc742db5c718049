Buffer phase margin with 2 pF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/buffer.spice
.options method=gear reltol=1e-4

.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bias reference
iref vdd ib 2u
cref ib 0 0.1p

* filter node n3 at vcm
vcm cm 0 0.6
rsource cm inp 100k
cnode inp 0 5p

* Break the loop at the inverting gate. The source is 0 V at DC, so the operating
* point is the closed follower, and T = -v(out)/v(inn) in the AC run.
vloop inn out dc 0 ac 1

xdut inp inn out ib en vdd vss buffer

* load and pin
cload out 0 2p
cpin out 0 0.2p

.control
set num_threads=1

* measure supply current and offset
op
let idd_ua = -i(vdd)*1e6
let offset_mv = (v(out) - v(inp))*1e3
print idd_ua offset_mv

* measure the loop gain
ac dec 50 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=10

* A failed meas keeps its old value, so seed both with values that cannot pass.
let ugf = -1
let loop_phase = 1000
meas ac ugf when loop_db=0 cross=1
meas ac loop_phase find loop_deg when loop_db=0 cross=1
if ugf > 0 and loop_phase < 360
  let ugf_mhz = ugf/1e6
  let phase_margin_deg = 180 + loop_phase
  print ugf_mhz phase_margin_deg dc_gain_db
else
  echo "error: the loop gain never crossed 0 dB"
end
.endc
.end
