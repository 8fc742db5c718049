* doorway_biquad
.include biquad.spice

.subckt doorway_biquad vin vout vcm iref en mode2 mode1 mode0 code3 code2 code1 code0 vdd vss

xdecoder en mode2 mode1 mode0 code3 code2 code1 code0 bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss mode_decoder

xfilter vin n3 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss biquad

* unity-gain output buffer
xbuffer n3 vout vout ibuf bias_en vdd vss buffer

.ends doorway_biquad
