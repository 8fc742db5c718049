gm_core OTA1 transconductance at the code-8 bank word

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/gm_cell.spice
.include ../spice/keeper.spice
.include ../spice/hold.spice
.include ../spice/tune_bank.spice
.include ../spice/gm_core.spice

.param vdd=1.2
.param vcm=0.6
.param word=33
.options method=gear reltol=1e-4 rshunt=1e13

* Supply, reference and bank word
vdd vdd 0 {vdd}
iiref vdd iref dc 2u
.func bit(k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
vw0 w0 0 {bit(0)*vdd}
vw1 w1 0 {bit(1)*vdd}
vw2 w2 0 {bit(2)*vdd}
vw3 w3 0 {bit(3)*vdd}
vw4 w4 0 {bit(4)*vdd}
vw5 w5 0 {bit(5)*vdd}
vw6 w6 0 {bit(6)*vdd}

* Enable every cell, so that no inner node floats
vbias_en bias_en 0 {vdd}
vota_en0 ota_en0 0 {vdd}
vota_en1 ota_en1 0 {vdd}
vota_en2 ota_en2 0 {vdd}
vota2_keep ota2_keep 0 0
vdt_keep dt_keep 0 {vdd}
vvga_load vga_load 0 {vdd}
vvga_seg0 vga_seg0 0 {vdd}
vvga_seg1 vga_seg1 0 {vdd}
vvga_seg2 vga_seg2 0 {vdd}

* Hold the filter nodes at vcm, drive n2 and sense n3
* Only OTA1 sees the drive, so the AC current into n3 is its own.
vvcm vcm 0 {vcm}
vn1 n1 0 {vcm}
vn2 n2 0 dc {vcm} ac 1
vn3 n3 0 {vcm}
vn4 n4 0 {vcm}
xload_ibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ilead ilead ilead 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcore n1 n2 n3 n4 vcm iref ibuf ilead bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd 0 gm_core

.control
set num_threads=1
echo "gm_core_gm1: word 33, every cell on"
op
echo "operating point done"
ac lin 3 1k 3k
let fcheck = real(frequency[0])
if abs(fcheck - 1e3) > 1
  echo "error: gm read at the wrong frequency"
end
let gm1_us = real(i(vn3)[0])*1e6
print gm1_us
.endc

.end
