Lag budget at codes 0, 8 and 15

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/gm_cell.spice
.include ../spice/gm_cell_ratio.spice
.include ../spice/c2_lead.spice

.param vdd=1.2 vcm=0.6 word=24
.options method=gear reltol=1e-4 rshunt=1e11

* Feed the supplies and vcm
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* OTA cell at the code current, output held at vcm
iota vdd ib_ota {word*31.25n}
vinp sinp 0 dc {vcm} ac 0.5
vinn sinn 0 dc {vcm} ac -0.5
rinp sinp inp 1k
rinn sinn inn 1k
vout out 0 {vcm}
xota inp inn inn out ib_ota vdd vdd 0 gm_cell

* VGA at A = 1, with its off segments, its load and the OTA2 gates on n4
vn1 n1 0 dc {vcm} ac 1
iin_a vdd ib_in_a {word*31.25n}
iin_b vdd ib_in_b {word*31.25n}
xvin_a n1 vcm vcm n4 ib_in_a vdd vdd 0 gm_cell_ratio
xvin_b n1 vcm vcm n4 ib_in_b vdd vdd 0 gm_cell_ratio
xvin_off_a n1 vcm vcm n4 ib_off 0 vdd 0 gm_cell_ratio
xvin_off_b n1 vcm vcm n4 ib_off 0 vdd 0 gm_cell_ratio
iload_a vdd ib_load_a {word*31.25n}
iload_b vdd ib_load_b {word*31.25n}
xvload_a vcm n4 n4 n4 ib_load_a vdd vdd 0 gm_cell_ratio
xvload_b vcm n4 n4 n4 ib_load_b vdd vdd 0 gm_cell_ratio
ifrac vdd ib_frac {word*31.25n}
xvfrac vcm n4 vcm n4 ib_frac vdd vdd 0 gm_cell_ratio
ifrac2 vdd ib_frac2 {word*31.25n}
xvfrac2 vcm n4 vcm n4 ib_frac2 vdd vdd 0 gm_cell_ratio
vn2 n2 0 {vcm}
iota2_a vdd ib_ota2_a {word*31.25n}
iota2_b vdd ib_ota2_b {word*31.25n}
xota2_a n4 vcm vcm n2 ib_ota2_a vdd vdd 0 gm_cell
xota2_b n4 vcm vcm n2 ib_ota2_b vdd vdd 0 gm_cell
xcn4 n4 0 cap_cmim w=8.2u l=8.2u
cwire_n4 n4 0 217f

* C2 and its lead, driven by a current
ic2 0 c2_top dc 0 ac 1
rc2_dc c2_top 0 1g
xc2a c2_top c2_bottom cap_cmim w=57.7u l=57.7u
xc2b c2_top c2_bottom cap_cmim w=57.7u l=57.7u
ilead vdd ilead {word*31.25n}
xlead c2_bottom ilead 0 c2_lead

.control
set num_threads=1

* Read each lag at f0 of codes 0, 8 and 15
* Words and f0 are those of the code table at typical.
foreach code_value 0 8 15
  if $code_value = 0
    set word_value = 6
    set f0_value = 207.8k
  end
  if $code_value = 8
    set word_value = 19
    set f0_value = 457.6k
  end
  if $code_value = 15
    set word_value = 117
    set f0_value = 880.4k
  end
  alterparam word=$word_value
  reset
  ac lin 1 $f0_value $f0_value
  let ota_mrad = 1000*cph(i(vout))
  let vga_mrad = 1000*cph(v(n4)/v(n1))
  let lead_mrad = 1000*(cph(v(c2_top)) + pi/2)
  let net_mrad = 2*ota_mrad + vga_mrad + lead_mrad
  let depth_estimate_db = -20*log10(0.707*abs(net_mrad)/1000)
  echo "lag_budget: code $code_value, word $word_value, f0 $f0_value Hz"
  print ota_mrad vga_mrad lead_mrad net_mrad depth_estimate_db
end
.endc
.end
