gm_cell testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/gm_cell.spice

.param vdd=1.2
.param vcm=0.6
.param ibias=0.625u

* Feed the supplies
vdd vdd 0 {vdd}
vbank bank 0 {vdd}

* Drive the cell, output held at vcm
ibank bank ib {ibias}
vinp sinp 0 dc {vcm} ac 0.5
vinn sinn 0 dc {vcm} ac -0.5
rinp sinp inp 1k
rinn sinn inn 1k
vout out 0 {vcm}
xcell inp inn inn out ib vdd vdd 0 gm_cell

* Drive a copy at its output for go
ibank2 bank ib2 {ibias}
vcm2 scm2 0 {vcm}
rinp2 scm2 inp2 1k
rinn2 scm2 inn2 1k
vout2 out2 0 dc {vcm} ac 1
vdd2 vdd2 0 {vdd}
xcell2 inp2 inn2 inn2 out2 ib2 vdd2 vdd2 0 gm_cell

.options method=gear reltol=1e-4

.control
set num_threads=1

* Measure supply current and systematic offset
op
let idd_ua = -i(vdd)*1e6
let iout_dc = i(vout)
set idd_value = "$&idd_ua"
set iout_value = "$&iout_dc"
echo "operating point done"

* Measure Gm, phase at 450 kHz and output conductance
ac lin 3 1k 450k
let gm = real(i(vout)[0])
let go = -real(i(vout2)[0])
let phase = 180/pi*cph(i(vout))
let gm_us = gm*1e6
let gm_over_go = gm/go
let excess_phase_deg = phase[2]
let fcheck = real(frequency[2])
echo "phase frequency $&fcheck"
if abs(real(fcheck) - 450e3) > 1
  echo "error: phase read at the wrong frequency"
end
let offset_mv = -($iout_value)/gm*1e3
let idd_ua = $idd_value
echo "ac analysis done"

print gm_us
print gm_over_go
print excess_phase_deg
print idd_ua
print offset_mv
.endc

.end
