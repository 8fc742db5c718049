* Whole-circuit fixture
.include ../spice/doorway_biquad.spice

.param vcm=0.6 en=1 en_start=1 ten=1u

* vcm reference through its source impedance
bvcm vcm_drive 0 v = vcm*min(max(v(vdd)/vdd, 0), 1)
rvcm vcm_drive vcm 10k

* reference current from a high-impedance source
biref vdd iref i = 2u*min(max(v(vdd)/vdd, 0), 1)

* Drive the logic pins from the supply through 1 kOhm
* The en edge comes from a PWL source, so that ngspice places a breakpoint on it.
ven_edge en_edge 0 pwl(0 {en_start} {ten} {en_start} {ten + 1n} 1)
ben en_drive 0 v = v(vdd)*en*v(en_edge)
ren en_drive en 1k
* Behavioural sources take the pin levels as parameters, because ngspice misreads
* a braced expression inside a B-source.
.param mode_bit2={floor(mode/4)} mode_bit1={floor(mode/2) - 2*floor(mode/4)} mode_bit0={mode - 2*floor(mode/2)}
.param code_bit3={floor(code/8)} code_bit2={floor(code/4) - 2*floor(code/8)}
.param code_bit1={floor(code/2) - 2*floor(code/4)} code_bit0={code - 2*floor(code/2)}

* Switch the mode pins to mode_after at tmode
* The default tmode lies far beyond every run, so the pins stay at mode.
.param mode_after={mode} tmode=1
.param after_bit2={floor(mode_after/4)} after_bit1={floor(mode_after/2) - 2*floor(mode_after/4)}
.param after_bit0={mode_after - 2*floor(mode_after/2)}
vmode_edge mode_edge 0 pwl(0 0 {tmode} 0 {tmode + 1n} 1)

* Hold each pin's level, 0 or 1, on a source of its own
* A bench changes the mode or the code with alter on these sources, which needs no reset, because
* a reset parses the whole netlist again.
vmode2_level mode2_level 0 {mode_bit2}
vmode1_level mode1_level 0 {mode_bit1}
vmode0_level mode0_level 0 {mode_bit0}
vcode3_level code3_level 0 {code_bit3}
vcode2_level code2_level 0 {code_bit2}
vcode1_level code1_level 0 {code_bit1}
vcode0_level code0_level 0 {code_bit0}

* Drive the mode and code pins
bmode2 mode2_drive 0 v = v(vdd)*(v(mode2_level) + (after_bit2 - v(mode2_level))*v(mode_edge))
rmode2 mode2_drive mode2 1k
bmode1 mode1_drive 0 v = v(vdd)*(v(mode1_level) + (after_bit1 - v(mode1_level))*v(mode_edge))
rmode1 mode1_drive mode1 1k
bmode0 mode0_drive 0 v = v(vdd)*(v(mode0_level) + (after_bit0 - v(mode0_level))*v(mode_edge))
rmode0 mode0_drive mode0 1k
bcode3 code3_drive 0 v = v(vdd)*v(code3_level)
rcode3 code3_drive code3 1k
bcode2 code2_drive 0 v = v(vdd)*v(code2_level)
rcode2 code2_drive code2 1k
bcode1 code1_drive 0 v = v(vdd)*v(code1_level)
rcode1 code1_drive code1 1k
bcode0 code0_drive 0 v = v(vdd)*v(code0_level)
rcode0 code0_drive code0 1k

* circuit and its 2 pF load
xdut vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd 0 doorway_biquad
cload vout 0 2p
