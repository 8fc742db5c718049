Cell headroom at the code-15 current, slow_cold

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../spice/gm_cell.spice
.include ../spice/gm_cell_ratio.spice

.param vdd=1.08 vcm=0.6 swing=0 word=117
.temp -40
.options method=gear reltol=1e-4

* Feed the supply and the code current of the highest code
vdd vdd 0 {vdd}
iota vdd ib_ota {word*31.25n}
iratio vdd ib_ratio {word*31.25n}

* Hold the inputs at vcm and the outputs at the edge of their swing
vin in 0 {vcm}
vout out 0 {vcm + swing}
xota in in in out ib_ota vdd vdd 0 gm_cell
xratio in in in out ib_ratio vdd vdd 0 gm_cell_ratio

.control
set num_threads=1

* Print Vds against the saturation voltage of every device that must be saturated
* The switches, xpct and xpc1 work in triode by design, so they are left out.
foreach swing_value -50m 0 50m
  alterparam swing=$swing_value
  reset
  op
  echo "headroom: output at vcm $swing_value V"
  foreach cell xota xratio
    foreach device xdiode xtail1 xtail2 xin1 xin2q xnc1 xnc2 xmir1 xmir2 xpbs xpcs
      let margin_mv = 1000*(abs(@n.{$cell}.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$cell}.{$device}.nsg13_lv_nmos[vdss]))
      echo "headroom: $cell $device margin $&margin_mv mV"
    end
    foreach device xsrc1 xsrc2 xpc2 xpbd xpcd
      let margin_mv = 1000*(abs(@n.{$cell}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$cell}.{$device}.nsg13_lv_pmos[vdss]))
      echo "headroom: $cell $device margin $&margin_mv mV"
    end
  end
end
.endc
.end
