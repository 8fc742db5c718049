* gm_core

.subckt gm_core n1 n2 n3 n4 vcm iref ibuf ilead bias_en ota_en2 ota_en1 ota_en0 ota2_keep dt_keep vga_load
+ vga_seg2 vga_seg1 vga_seg0 w6 w5 w4 w3 w2 w1 w0 vdd vss

* bias and tuning bank
xbank iref bias_en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b i3f ik ibuf
+ ivc0 ivc1 ivc2 ivc3 ivc4 ivc5 ivc6 ivc7 ilead vdd vss tune_bank

* OTA1, gm1 (v2 - v3) into n3
xota1a n2 n3 n3 n3 i1a ota_en0 vdd vss gm_cell
xota1b n2 n3 n3 n3 i1b ota_en0 vdd vss gm_cell

* OTA2, gm2 (v4 - v3) into n2
xota2a n4 n3 n3 n2 i2a ota_en1 vdd vss gm_cell
xota2b n4 n3 n3 n2 i2b ota_en1 vdd vss gm_cell

* OTA3, gm3 (vcm - v1) into n3
xota3a vcm n1 n1 n3 i3a ota_en2 vdd vss gm_cell_ratio
xota3b vcm n1 n1 n3 i3b ota_en2 vdd vss gm_cell_ratio

* OTA3 fraction
* One finger of 20 on n1 adds a twentieth of a cell to gm3, about +0.2 dB of all-pass gain at f0.
* The pole loop carries the net lead of the C2 lead, which lowers the all-pass gain by about
* 0.5 dB at every code, so the fraction centres it as a ratio of identical units.
xota3f vcm n1 vcm n3 i3f ota_en2 vdd vss gm_cell_ratio

* VGA input segments of 1, 1 and 2 cells, v1 into n4
xvgain0 n1 vcm vcm n4 ivc0 vga_seg0 vdd vss gm_cell_ratio
xvgain1 n1 vcm vcm n4 ivc1 vga_seg1 vdd vss gm_cell_ratio
xvgain2a n1 vcm vcm n4 ivc2 vga_seg2 vdd vss gm_cell_ratio
xvgain2b n1 vcm vcm n4 ivc3 vga_seg2 vdd vss gm_cell_ratio

* VGA load of two diode-connected cells
* The load is the same in every gain, so the n4 pole is too. It stays on in every mode to hold
* the OTA2 input at vcm.
xvload_a vcm n4 n4 n4 ivc4 vga_load vdd vss gm_cell_ratio
xvload_b vcm n4 n4 n4 ivc5 vga_load vdd vss gm_cell_ratio

* Fractional load
* Two cells, each with one finger of 20 on n4, add a tenth of a cell to the load, so A = 2/2.1 of
* its nominal value in every gain. This takes the Cp3 error, sqrt((C1 + Cp3)/C1), as a ratio of
* identical units at the code current. The drawn filter_caps, buffer input and top wiring put Cp3
* near 0.34 pF plus about 70 fF of wiring, which one cell left about 1% high.
xvfrac vcm n4 vcm n4 ivc6 vga_load vdd vss gm_cell_ratio
xvfrac2 vcm n4 vcm n4 ivc7 vga_load vdd vss gm_cell_ratio

* Slow the load loop
* 100 fF on n4 lifts the load-loop phase margin from 55 to about 65 degrees. The lag it adds at f0
* is a ratio of capacitors and so tracks code, corner and temperature, and the C2 lead takes it.
xcn4 n4 vss cap_cmim w=8.2u l=8.2u

* Direct-transfer keeper, gk (v1 - v3) into n3
xkeep n1 n3 n3 ik dt_keep vdd vss keeper

* Hold n2 at vcm in direct transfer, from the keeper's bias pin
xhold vcm n2 n2 ik dt_keep vdd vss hold

* Load the filter nodes
* Wiring from the extracted layout of gm_core (signoff extract), cells included
xwire_n1 n1 vss cparasitic c=203f
xwire_n2 n2 vss cparasitic c=104f
xwire_n3 n3 vss cparasitic c=208f
xwire_n4 n4 vss cparasitic c=217f
xwire_vcm vcm vss cparasitic c=357f

.ends gm_core
