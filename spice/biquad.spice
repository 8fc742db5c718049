* biquad
.include gm_core.spice
.include filter_caps.spice

.subckt biquad n1 n3 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss

xcore n1 n2 n3 n4 vcm iref ibuf ilead bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss gm_core

* C1, C2 and vcm decoupling
xcaps n1 n2 n3 c2_bottom vcm vss filter_caps

* Lead the n2 integrator from the bottom plate
xlead c2_bottom ilead vss c2_lead

.ends biquad
