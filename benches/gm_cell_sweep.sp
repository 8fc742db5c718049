gm_cell sweeps

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/gm_cell.spice

.param vdd=1.2
.param vcm=0.6

* Feed the supplies
vdd vdd 0 {vdd}
vbank bank 0 {vdd}

* Drive the cell, output held at vcm
ibank bank ib 1u
vinp sinp 0 dc {vcm} ac 0.5
vinn sinn 0 dc {vcm} ac -0.5
rinp sinp inp 1k
rinn sinn inn 1k
vout out 0 {vcm}
xcell inp inn inn out ib vdd vdd 0 gm_cell

* Drive a copy at its output for go
ibank2 bank ib2 1u
vcm2 scm2 0 {vcm}
rinp2 scm2 inp2 1k
rinn2 scm2 inn2 1k
vout2 out2 0 dc {vcm} ac 1
xcell2 inp2 inn2 inn2 out2 ib2 vdd vdd 0 gm_cell

* Add lead capacitance across the internal degeneration nodes
ibank3 bank ib3 1u
vinp3 sinp3 0 dc {vcm} ac 0.5
vinn3 sinn3 0 dc {vcm} ac -0.5
rinp3 sinp3 inp3 1k
rinn3 sinn3 inn3 1k
vout3 out3 0 {vcm}
xcell3 inp3 inn3 inn3 out3 ib3 vdd vdd 0 gm_cell
xextra xcell3.s1 xcell3.s2 cap_cmim w=20u l=20u

* Disable a copy, its bias source cut as in the bank
vdd4 vdd4 0 {vdd}
ibank4 bank ib4 0
vcm4 scm4 0 {vcm}
rinp4 scm4 inp4 1k
rinn4 scm4 inn4 1k
vout4 out4 0 {vcm}
xcell4 inp4 inn4 inn4 out4 ib4 0 vdd4 0 gm_cell

.options method=gear reltol=1e-4

.control
set num_threads=1

* Sweep ib, three cells share vdd
echo "ib_ua gm_us phase450_deg gm_over_go_0p5 gm_over_go_0p6 gm_over_go_0p7 idd_over_ib lead_extra_phase_deg"
foreach ibval 0.125u 0.3u 0.5u 1u 2u 3u 4u
  alter ibank dc = $ibval
  alter ibank2 dc = $ibval
  alter ibank3 dc = $ibval
  op
  let ibnow = @ibank[dc]
  let iddnow = -i(vdd)/(3*ibnow)
  set idd_text = "$&iddnow"
  alter vout2 dc = 0.5
  ac lin 3 1k 450k
  let go = -real(i(vout2)[0])
  set go_low = "$&go"
  alter vout2 dc = 0.7
  ac lin 3 1k 450k
  let go = -real(i(vout2)[0])
  set go_high = "$&go"
  alter vout2 dc = 0.6
  ac lin 3 1k 450k
  let go = -real(i(vout2)[0])
  let gmnow = real(i(vout)[0])
  let ph = 180/pi*cph(i(vout))
  let ph3 = 180/pi*cph(i(vout3))
  let phnow = ph[2]
  let dph = ph3[2] - ph[2]
  let r5 = gmnow/$go_low
  let r6 = gmnow/go
  let r7 = gmnow/$go_high
  let gm_us = gmnow*1e6
  echo "$ibval $&gm_us $&phnow $&r5 $&r6 $&r7 $idd_text $&dph"
end

* Sweep the output of the disabled cell
echo "vout_v iout_na idd_na"
foreach vo 0.4 0.6 0.8
  alter vout4 dc = $vo
  op
  let iout = i(vout4)*1e9
  let idd = -i(vdd4)*1e9
  echo "$vo $&iout $&idd"
end
.endc

.end
