* gm_core

.subckt gm_core n1 n2 n3 n4 vcm iref ibuf bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_in
+ vga_seg2 vga_seg1 vga_seg0 vga_frac w6 w5 w4 w3 w2 w1 w0 vdd vss

* bias and tuning bank
xbank iref bias_en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b ik iv0 iv1 iv2 iv3 iv4 iv5 ivf ibuf
+ vdd vss tune_bank

* OTA1, gm1 (v2 - v3) into n3
xota1a n2 n3 n3 i1a ota_en0 vdd vss gm_cell
xota1b n2 n3 n3 i1b ota_en0 vdd vss gm_cell

* OTA2, gm2 (v4 - v3) into n2
xota2a n4 n3 n2 i2a ota_en1 vdd vss gm_cell
xota2b n4 n3 n2 i2b ota_en1 vdd vss gm_cell

* OTA3, gm3 (vcm - v1) into n3
xota3a vcm n1 n3 i3a ota_en2 vdd vss gm_cell
xota3b vcm n1 n3 i3b ota_en2 vdd vss gm_cell

* VGA input cells, v1 into n4
xvgain_a n1 vcm n4 iv0 vga_in vdd vss gm_cell
xvgain_b n1 vcm n4 iv1 vga_in vdd vss gm_cell

* VGA load segments of 1, 1 and 2 diode-connected cells
xvload0 vcm n4 n4 iv2 vga_seg0 vdd vss gm_cell
xvload1 vcm n4 n4 iv3 vga_seg1 vdd vss gm_cell
xvload2a vcm n4 n4 iv4 vga_seg2 vdd vss gm_cell
xvload2b vcm n4 n4 iv5 vga_seg2 vdd vss gm_cell

* Fractional load that sets A to C1/(C1 + Cp3) in band-stop and all-pass
xvfrac vcm n4 n4 ivf vga_frac vdd vss gm_cell

* Direct-transfer keeper, gk (v1 - v3) into n3
xkeep n1 n3 n3 ik dt_keep vdd vss keeper

* Hold n2 at vcm in direct transfer, from the keeper's bias pin
xhold vcm n2 n2 ik dt_keep vdd vss hold

* estimated wiring inside the array
xwire_n1 n1 vss cparasitic c=30f
xwire_n2 n2 vss cparasitic c=20f
xwire_n3 n3 vss cparasitic c=30f
xwire_n4 n4 vss cparasitic c=15f

.ends gm_core
