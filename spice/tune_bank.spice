* Tune bank

* Unit sink, 31.25 nA
.subckt tune_sink1 d g s vss
* 4 um long for low output conductance, 2 um2 for 2.8 mV sigma per unit
xm1 d g s vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt tune_sink2 d g s vss
x1 d g s vss tune_sink1
x2 d g s vss tune_sink1
.ends

.subckt tune_sink4 d g s vss
x1 d g s vss tune_sink2
x2 d g s vss tune_sink2
.ends

.subckt tune_sink8 d g s vss
x1 d g s vss tune_sink4
x2 d g s vss tune_sink4
.ends

.subckt tune_sink16 d g s vss
x1 d g s vss tune_sink8
x2 d g s vss tune_sink8
.ends

.subckt tune_sink32 d g s vss
x1 d g s vss tune_sink16
x2 d g s vss tune_sink16
.ends

.subckt tune_sink64 d g s vss
x1 d g s vss tune_sink32
x2 d g s vss tune_sink32
.ends

* Unit source, 125 nA
.subckt tune_source1 d g vdd
* 8 um2 so a 24-unit output has 0.16 mV sigma
xm1 d g vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

.subckt tune_source2 d g vdd
x1 d g vdd tune_source1
x2 d g vdd tune_source1
.ends

.subckt tune_source4 d g vdd
x1 d g vdd tune_source2
x2 d g vdd tune_source2
.ends

.subckt tune_source8 d g vdd
x1 d g vdd tune_source4
x2 d g vdd tune_source4
.ends

.subckt tune_source16 d g vdd
x1 d g vdd tune_source8
x2 d g vdd tune_source8
.ends

.subckt tune_bank iref en w0 w1 w2 w3 w4 w5 w6 ota2_keep i1a i1b i2a i2b i3a i3b i3f ik
+ ibuf ivc0 ivc1 ivc2 ivc3 ivc4 ivc5 ivc6 ivc7 ilead vdd vss

* Decode enables
* minimum-length nmos for the lowest off leakage at fast_hot, 0.5 um pmos for about 0.2 nA
xinv_en_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv_en_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinv_keep_n keep_b ota2_keep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv_keep_p keep_b ota2_keep vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_keeper_n1 keeper_b ota2_keep keeper_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnand_keeper_n2 keeper_stack en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnand_keeper_p1 keeper_b ota2_keep vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_keeper_p2 keeper_b en vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_code2_n1 code2_b keep_b code2_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnand_code2_n2 code2_stack en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnand_code2_p1 code2_b keep_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_code2_p2 code2_b en vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Receive iref
* Park the pin at vdd while disabled, so that a pmos reference source loses its headroom and stops.
* 1 um long for low leakage, carries 2 uA back to vdd while parked
xpark_iref iref en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pmos pass because ncas sits 0.4 to 0.7 V up, 1 um long for low leakage
xpass_iref ncas en_b iref vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5/3 per unit, dense enough that its own vgs keeps it saturated at fast_hot
xcas_ref ncas ncas nsw_ref vss sg13_lv_nmos w=32u l=3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* same size as the bit 6 switch
xsw_ref_n nsw_ref en nref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_sink_ref nref nmirror nfoot vss tune_sink64

* Cut every sink at one footer
* Ref and legs share its drop, so the ratios hold, and the long sinks stop leaking once it opens.
* 2 um wide for 2 mV at 7.5 uA, minimum length for the lowest off leakage
xfooter nfoot en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shift mirror gate below ncas
* The follower is four times denser than the cascodes, so every sink drain sits about 50 mV
* above nmirror. At fast_hot the unit vgs is near 0.1 V, and a plain diode leaves the sinks
* unsaturated against the cascoded legs.
* 2/0.5, a few mV at 250 nA
xpass_follower follower en_b vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/3 at 250 nA, four times the cascode density
xfollower follower ncas nmirror vss sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_sink_follower nmirror nmirror nfoot vss tune_sink8
* Park gates on the footer, not on vss, so that no sink conducts backwards around it.
* minimum size, these carry no current when enabled
xpark_ncas ncas en_b nfoot vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpark_nmirror nmirror en_b nfoot vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Weight code legs
* Switches sit under the cascodes, where their gates see at least 0.7 V of drive at slow_cold.
* Cascodes are 0.5/3 per unit. Switches are minimum length and wide enough for under 2 mV.
x_sink_bit0 nsink0 nmirror nfoot vss tune_sink1
xsw_bit0 nsw0 w0 nsink0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcas_bit0 pcode ncas nsw0 vss sg13_lv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_sink_bit1 nsink1 nmirror nfoot vss tune_sink2
xsw_bit1 nsw1 w1 nsink1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcas_bit1 pcode ncas nsw1 vss sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_sink_bit2 nsink2 nmirror nfoot vss tune_sink4
xsw_bit2 nsw2 w2 nsink2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcas_bit2 pcode ncas nsw2 vss sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_sink_bit3 nsink3 nmirror nfoot vss tune_sink8
xsw_bit3 nsw3 w3 nsink3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcas_bit3 pcode ncas nsw3 vss sg13_lv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
x_sink_bit4 nsink4 nmirror nfoot vss tune_sink16
xsw_bit4 nsw4 w4 nsink4 vss sg13_lv_nmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xcas_bit4 pcode ncas nsw4 vss sg13_lv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
x_sink_bit5 nsink5 nmirror nfoot vss tune_sink32
xsw_bit5 nsw5 w5 nsink5 vss sg13_lv_nmos w=0.96u l=0.13u as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
xcas_bit5 pcode ncas nsw5 vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
x_sink_bit6 nsink6 nmirror nfoot vss tune_sink64
xsw_bit6 nsw6 w6 nsink6 vss sg13_lv_nmos w=1.92u l=0.13u as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
xcas_bit6 pcode ncas nsw6 vss sg13_lv_nmos w=32u l=3u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Sink fixed and bias currents
* cascodes at the code-leg density
x_sink_fixed nfixed nmirror nfoot vss tune_sink32
xcas_fixed pfixed ncas nfixed vss sg13_lv_nmos w=16u l=3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* minimum-size cut, pfcas is parked at vdd while disabled
xcut_fcas pfcas en nfcas_top vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_sink_fcas nfcas nmirror nfoot vss tune_sink4
xcas_fcas nfcas_top ncas nfcas vss sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Mirror code current
* 80 um2 for 0.25 mV offset sigma between copies, wide for 0.55 V vsg at 4 uA and slow_cold
xcopy_ref pref_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 4/0.5 for 20 mV at 4 uA, the same drop as every copy switch
xsw_ref pref_mid en_b pref_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 20/1 for a low saturation voltage
xcas_ref_p pcode pcas pref_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 1 um long for low leakage
xpark_pcode pcode en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Copy code current
* sizes as the reference side, so the six copies and the reference match
xcopy_i1a i1a_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i1a i1a_mid en_b i1a_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i1a i1a pcas i1a_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i1b i1b_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i1b i1b_mid en_b i1b_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i1b i1b pcas i1b_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i2a i2a_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i2a i2a_mid code2_b i2a_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i2a i2a pcas i2a_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i2b i2b_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i2b i2b_mid code2_b i2b_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i2b i2b pcas i2b_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i3a i3a_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i3a i3a_mid en_b i3a_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i3a i3a pcas i3a_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i3b i3b_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i3b i3b_mid en_b i3b_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i3b i3b pcas i3b_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_i3f i3f_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_i3f i3f_mid en_b i3f_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_i3f i3f pcas i3f_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Bias code cascodes
* A quarter copy feeds pcas, so the copy drain margin tracks the code current.
* quarter of a copy at the same length
xcopy_bias nbias pcode vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1/2 pair, unity ratio is enough here
xdiode_bias nbias nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum-size cut, pcas is parked at vdd while disabled
xcut_bias pcas en nbias_top vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink_bias nbias_top nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2/4 at a quarter of the code current sets about 0.15 V across the copies
xdiode_pcas pcas pcas vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpark_pcas pcas en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Mirror fixed current
* 1 um long for low leakage
xpark_pfixed pfixed en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_source_ref pfref_top pfixed vdd tune_source8
* switches at 0.25 squares per unit, cascodes 1/1 per unit, so every fixed leg has equal drops
xswf_ref pfref_mid en_b pfref_top vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasf_ref pfixed pfcas pfref_mid vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.3/6 sets about 0.2 V across the fixed sources at fast_hot
xdiode_pfcas pfcas pfcas vdd vdd sg13_lv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpark_pfcas pfcas en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Copy fixed currents
* sized per unit as the fixed reference
x_source_ibuf_0 ibuf_top pfixed vdd tune_source16
xswf_ibuf ibuf_mid en_b ibuf_top vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasf_ibuf ibuf pfcas ibuf_mid vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* The keeper and the n2 hold share this 500 nA leg, and the keeper scales its part up to 20 uA.
x_source_ik_0 ik_top pfixed vdd tune_source4 $ four 125 nA units
xswf_ik ik_mid en_b ik_top vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with the current, 1 um long as the other small legs
xcasf_ik ik pfcas ik_mid vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four keeper cascodes wide, same density

* Copy a fortieth of the code current into OTA2 in HP1
* The keeper current follows the code, so the second pole of HP1 keeps one ratio to its corner at
* every code. At an eighth the pole sat close enough to pull HP1 5 dB under a first-order section at f0/10.
xcopy_keep2a keep2a_top pcode vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a fortieth of a code copy at the same length
xsw_keep2a keep2a_mid keeper_b keep2a_top vdd sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a fortieth of a copy switch in W/L
xcas_keep2a i2a pcas keep2a_mid vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a fortieth of a copy cascode
xcopy_keep2b keep2b_top pcode vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xcopy_keep2a
xsw_keep2b keep2b_mid keeper_b keep2b_top vdd sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xsw_keep2a
xcas_keep2b i2b pcas keep2b_mid vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xcas_keep2a

* Copy code current to the VGA and the C2 lead
* Same devices as the OTA copies. The VGA cells and the lead replica follow the code,
* so the n4 pole and the lead keep a fixed ratio to f0.
xcopy_ivc0 ivc0_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc0 ivc0_mid en_b ivc0_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc0 ivc0 pcas ivc0_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc1 ivc1_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc1 ivc1_mid en_b ivc1_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc1 ivc1 pcas ivc1_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc2 ivc2_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc2 ivc2_mid en_b ivc2_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc2 ivc2 pcas ivc2_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc3 ivc3_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc3 ivc3_mid en_b ivc3_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc3 ivc3 pcas ivc3_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc4 ivc4_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc4 ivc4_mid en_b ivc4_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc4 ivc4 pcas ivc4_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc5 ivc5_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc5 ivc5_mid en_b ivc5_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc5 ivc5 pcas ivc5_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc6 ivc6_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc6 ivc6_mid en_b ivc6_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc6 ivc6 pcas ivc6_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ivc7 ivc7_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ivc7 ivc7_mid en_b ivc7_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ivc7 ivc7 pcas ivc7_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcopy_ilead ilead_top pcode vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsw_ilead ilead_mid en_b ilead_top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas_ilead ilead pcas ilead_mid vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends
