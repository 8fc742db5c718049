tune_bank testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/tune_bank.spice

.param vdd=1.2
.param word=16 enable=1 keep=0
* Give floating nodes of the disabled stacks a 10 TOhm path, because at slow_cold they are held
* only by pA leakage and the operating point otherwise falls back to an unsettled transient.
.options method=gear reltol=1e-4 rshunt=1e13

* Supply and reference
* Draw iref from vdd, so the parked pin returns it to vdd while disabled.
vdd vdd 0 {vdd}
iiref vdd iref dc 2u

* Drive logic pins through 1 kOhm
.func bit(k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
vw0 w0_drive 0 {bit(0)*vdd}
vw1 w1_drive 0 {bit(1)*vdd}
vw2 w2_drive 0 {bit(2)*vdd}
vw3 w3_drive 0 {bit(3)*vdd}
vw4 w4_drive 0 {bit(4)*vdd}
vw5 w5_drive 0 {bit(5)*vdd}
vw6 w6_drive 0 {bit(6)*vdd}
ven en_drive 0 {enable*vdd}
vkeep keep_drive 0 {keep*vdd}
rw0 w0_drive w0 1k
rw1 w1_drive w1 1k
rw2 w2_drive w2 1k
rw3 w3_drive w3 1k
rw4 w4_drive w4 1k
rw5 w5_drive w5 1k
rw6 w6_drive w6 1k
ren en_drive en 1k
rkeep keep_drive ota2_keep 1k

xbank iref en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b i3f ik
+ ibuf ivc0 ivc1 ivc2 ivc3 ivc4 ivc5 ivc6 ivc7 ilead vdd 0 tune_bank

* Load outputs with a cell input diode
vm_i1a i1a load_i1a 0
vm_i1b i1b load_i1b 0
vm_i2a i2a load_i2a 0
vm_i2b i2b load_i2b 0
vm_i3a i3a load_i3a 0
vm_i3b i3b load_i3b 0
vm_i3f i3f load_i3f 0
vm_ik ik load_ik 0
vm_ibuf ibuf load_ibuf 0
vm_ivc0 ivc0 load_ivc0 0
vm_ivc1 ivc1 load_ivc1 0
vm_ivc2 ivc2 load_ivc2 0
vm_ivc3 ivc3 load_ivc3 0
vm_ivc4 ivc4 load_ivc4 0
vm_ivc5 ivc5 load_ivc5 0
vm_ivc6 ivc6 load_ivc6 0
vm_ivc7 ivc7 load_ivc7 0
vm_ilead ilead load_ilead 0
xload_i1a load_i1a load_i1a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i1b load_i1b load_i1b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i2a load_i2a load_i2a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i2b load_i2b load_i2b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3a load_i3a load_i3a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3b load_i3b load_i3b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_i3f load_i3f load_i3f 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ik load_ik load_ik 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ibuf load_ibuf load_ibuf 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc0 load_ivc0 load_ivc0 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc1 load_ivc1 load_ivc1 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc2 load_ivc2 load_ivc2 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc3 load_ivc3 load_ivc3 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc4 load_ivc4 load_ivc4 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc5 load_ivc5 load_ivc5 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc6 load_ivc6 load_ivc6 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ivc7 load_ivc7 load_ivc7 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ilead load_ilead load_ilead 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* Read code current at three words
echo "tune_bank: word 16"
op
let icode = i(vm_i1a)*1e6
echo "icode_w16_ua = $&icode"

echo "tune_bank: word 64"
alterparam word=64
reset
op
let icode = i(vm_i1a)*1e6
echo "icode_w64_ua = $&icode"

* Compare the sixteen copies
let copies = vector(16)
let copies[0] = i(vm_i1a)
let copies[1] = i(vm_i1b)
let copies[2] = i(vm_i2a)
let copies[3] = i(vm_i2b)
let copies[4] = i(vm_i3a)
let copies[5] = i(vm_i3b)
let copies[6] = i(vm_ivc0)
let copies[7] = i(vm_ivc1)
let copies[8] = i(vm_ivc2)
let copies[9] = i(vm_ivc3)
let copies[10] = i(vm_ivc4)
let copies[11] = i(vm_ivc5)
let copies[12] = i(vm_ivc6)
let copies[13] = i(vm_ilead)
let copies[14] = i(vm_i3f)
let copies[15] = i(vm_ivc7)
let center = mean(copies)
let spread = 100*vecmax(abs(copies - center))/center
echo "copy_spread_pct = $&spread"

* Read fixed currents
let keeper = i(vm_ik)*1e9
echo "keeper_na = $&keeper"
let ivga = i(vm_ivc0)*1e6
echo "ivga_ua = $&ivga"
let ibuffer = i(vm_ibuf)*1e6
echo "ibuf_ua = $&ibuffer"

* Read the HP1 keeper of OTA2 as a share of the code current
echo "tune_bank: word 64, HP1 keeper"
alterparam keep=1
reset
op
let share = i(vm_i2a)/i(vm_i1a)
echo "ota2_keeper_share = $&share"
alterparam keep=0

echo "tune_bank: word 127"
alterparam word=127
reset
op
let icode = i(vm_i1a)*1e6
echo "icode_w127_ua = $&icode"

* Subtract delivered currents and iref from the supply
let delivered = i(vm_i1a) + i(vm_i1b) + i(vm_i2a) + i(vm_i2b) + i(vm_i3a) + i(vm_i3b) + i(vm_i3f) + i(vm_ik) + i(vm_ibuf) + i(vm_ivc0) + i(vm_ivc1) + i(vm_ivc2) + i(vm_ivc3) + i(vm_ivc4) + i(vm_ivc5) + i(vm_ivc6) + i(vm_ivc7) + i(vm_ilead)
let bank = (-i(vdd) - 2e-6 - delivered)*1e6
echo "idd_bank_ua = $&bank"

echo "tune_bank: disabled"
alterparam enable=0
reset
op
let leak = -i(vdd)*1e9
echo "off_leak_na = $&leak"
.endc

.end
