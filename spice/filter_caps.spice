* Filter capacitors

.subckt filter_caps n1 n2 n3 c2_bottom vcm vss

* Unit array
* Every capacitor is built from one cap_cmim unit of 25.765 um square, 0.9999 pF at typical on
* the kit's model. C1 and C2 share a 5 x 3 array in common centroid, C1 as a plus in the centre
* and C2 around it, inside one ring of dummy units.

* C1, top plate on n3
xc1a n3 n1 cap_cmim w=25.765u l=25.765u $ centre of the array; 1 pF unit, 664 um2
xc1b n3 n1 cap_cmim w=25.765u l=25.765u $ plus arm; 5 units for 5 pF
xc1c n3 n1 cap_cmim w=25.765u l=25.765u $ plus arm
xc1d n3 n1 cap_cmim w=25.765u l=25.765u $ plus arm
xc1e n3 n1 cap_cmim w=25.765u l=25.765u $ plus arm

* C2, top plate on n2
* Every bottom plate returns to c2_bottom. On vss C2 would bypass the lead and take the
* notch below 30 dB.
xc2a n2 c2_bottom cap_cmim w=25.765u l=25.765u $ corner; 10 units for 10 pF, twice C1 for Q = 0.707
xc2b n2 c2_bottom cap_cmim w=25.765u l=25.765u $ corner
xc2c n2 c2_bottom cap_cmim w=25.765u l=25.765u $ corner
xc2d n2 c2_bottom cap_cmim w=25.765u l=25.765u $ corner
xc2e n2 c2_bottom cap_cmim w=25.765u l=25.765u $ beside a corner
xc2f n2 c2_bottom cap_cmim w=25.765u l=25.765u $ beside a corner
xc2g n2 c2_bottom cap_cmim w=25.765u l=25.765u $ beside a corner
xc2h n2 c2_bottom cap_cmim w=25.765u l=25.765u $ beside a corner
xc2i n2 c2_bottom cap_cmim w=25.765u l=25.765u $ row end beside the plus
xc2j n2 c2_bottom cap_cmim w=25.765u l=25.765u $ row end beside the plus

* vcm decoupling
xcvcm_a vcm vss cap_cmim w=25.765u l=25.765u $ 2 units, 2 pF against the 10 kOhm vcm source
xcvcm_b vcm vss cap_cmim w=25.765u l=25.765u $ second unit

.ends filter_caps
