* biquad
.include gm_core.spice

.subckt biquad n1 n3 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss

xcore n1 n2 n3 n4 vcm iref ibuf ilead bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss gm_core

* C1 with its bottom plate on the driven node n1
xc1 n3 n1 cap_cmim w=57.7u l=57.7u           $ 5 pF, 3330 um2
xc1_bottom n1 vss cparasitic c=100f           $ bottom plate to substrate, estimate

* C2 as two devices, because one MIM device stays under 5625 um2
xc2a n2 c2_bottom cap_cmim w=57.7u l=57.7u    $ 5 pF
xc2b n2 c2_bottom cap_cmim w=57.7u l=57.7u    $ 5 pF

* Lead the n2 integrator from the bottom plate
xlead c2_bottom ilead vss c2_lead

* vcm decoupling
xcvcm vcm vss cap_cmim w=36.5u l=36.5u        $ 2 pF against the 10 kOhm vcm source

.ends biquad
