* biquad
.include gm_core.spice

.subckt biquad n1 n3 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_in
+ vga_seg2 vga_seg1 vga_seg0 vga_frac w6 w5 w4 w3 w2 w1 w0 vdd vss

xcore n1 n2 n3 n4 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_in
+ vga_seg2 vga_seg1 vga_seg0 vga_frac w6 w5 w4 w3 w2 w1 w0 vdd vss gm_core

* C1 with its bottom plate on the driven node n1
xc1 n3 n1 cap_cmim w=57.7u l=57.7u           $ 5 pF, 3330 um2
xc1_bottom n1 vss cparasitic c=100f           $ bottom plate to substrate, estimate

* C2 as two devices, because one MIM device stays under 5625 um2
xc2a c2_top vss cap_cmim w=57.7u l=57.7u      $ 5 pF
xc2b c2_top vss cap_cmim w=57.7u l=57.7u      $ 5 pF

* Series resistor of C2 leads the n2 integrator by w R C2, which cancels the lag of the n4 pole
* at every code because both grow with frequency.
xrc2 n2 c2_top vss rppd w=2u l=10u b=0        $ about 1.3 kOhm, 0.037 rad at 450 kHz

* vcm decoupling
xcvcm vcm vss cap_cmim w=36.5u l=36.5u        $ 2 pF against the 10 kOhm vcm source

.ends biquad
