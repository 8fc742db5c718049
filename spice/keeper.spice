* Direct-transfer keeper

.subckt keeper inp inn out ib en vdd vss

* Invert the enable
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static load only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to keep off-state leakage low

* Receive ib
* The pin is cut and the gate line held low when off. The pin is shared with the n2 hold cell,
* and the two diodes split the bank current 4 to 1.
xsref ib en bias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few mV at 400 nA
xsbias bias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the gate line only
xdiode bias bias sd vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/1 takes 400 nA of the shared 500 nA
xsd sd en vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same drop as the tail switch

* Sink the tail
xtail t bias st vss sg13_lv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 50 times the diode, 20 uA
xst st en vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 50 times xsd
xtup t en vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lifts the tail when off, so the gate on n3 sees no channel

* Input pair
xin1 x1 inp t vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 12 um2 for offset, moderate inversion at 10 uA
xin2 x2 inn t vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ equal to xin1

* Cascode the pair
* The cascode gate rides one dense diode above the tail, so the pair keeps 0.08 to 0.2 V of Vds
* at every input level and corner.
xcas1 pm vcasn x1 vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ same density as the pair
xcas2 out vcasn x2 vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ equal to xcas1
xcasb vcasn vcasn t vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 25 times the cascode density
xcasoff vcasn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns both cascodes off when disabled

* Source the cascode bias
xpbs pb bias spb vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to xdiode, 400 nA
xspb spb en vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same drop as xsd
xpbd pb pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode of the bias mirror
xpbsrc vcasn pb vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 with xpbd
xpbup pb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks pb at vdd when off

* Mirror into the output
xmd pm pm vdd vdd sg13_lv_pmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ 72 um2, W/L of 18 leaves the cascode 0.14 V at slow_cold and 85 C
xmo out pm vdd vdd sg13_lv_pmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ equal to xmd
xpmup pm en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the mirror off

.ends keeper
