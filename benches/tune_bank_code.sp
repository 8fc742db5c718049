tune_bank code current at word 64

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/tune_bank.spice

.param vdd=1.2
.param word=64
.options method=gear reltol=1e-4 rshunt=1e13

* Supply and reference
vdd vdd 0 {vdd}
iiref vdd iref dc 2u

* Set the word and enable the bank
.func bit(k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
vw0 w0 0 {bit(0)*vdd}
vw1 w1 0 {bit(1)*vdd}
vw2 w2 0 {bit(2)*vdd}
vw3 w3 0 {bit(3)*vdd}
vw4 w4 0 {bit(4)*vdd}
vw5 w5 0 {bit(5)*vdd}
vw6 w6 0 {bit(6)*vdd}
ven en 0 {vdd}
vkeep ota2_keep 0 0

xbank iref en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b i3f ik
+ ibuf ivc0 ivc1 ivc2 ivc3 ivc4 ivc5 ivc6 ivc7 ilead vdd 0 tune_bank

* Load every output with a cell input diode, and sense i1a
vsense_i1a i1a load_i1a 0
xload_i1a load_i1a load_i1a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i1b i1b i1b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i2a i2a i2a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i2b i2b i2b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3a i3a i3a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3b i3b i3b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3f i3f i3f 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ik ik ik 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc0 ivc0 ivc0 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc1 ivc1 ivc1 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc2 ivc2 ivc2 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc3 ivc3 ivc3 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc4 ivc4 ivc4 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc5 ivc5 ivc5 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc6 ivc6 ivc6 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc7 ivc7 ivc7 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ilead ilead ilead 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ibuf ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
echo "tune_bank_code: word 64"
op
let icode = i(vsense_i1a)*1e6
echo "icode_w64_ua = $&icode"
.endc

.end
