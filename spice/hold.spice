* n2 hold

.subckt hold inp inn out ib en vdd vss

* Invert the enable
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static load only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to keep off-state leakage low

* Receive ib
xsref ib en bias vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a few mV at 100 nA
xsbias bias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the gate line only
xdiode bias bias sd vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the keeper diode, 100 nA
xsd sd en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xst

* Sink the tail
xtail t bias st vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 with the diode
xst st en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cuts the tail when off
xtup t en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lifts the tail when off

* Input pair
xin1 pm inp t vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L of 1/16 keeps the off leakage into n2 near 0.2 nA at fast_hot
xin2 out inn t vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xin1

* Mirror into the output
xmd pm pm vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for low leakage on n2 when off
xmo out pm vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to xmd
xpmup pm en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the mirror off

.ends hold
