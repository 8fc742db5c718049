* gm_cell_ratio transconductor

.subckt gm_cell_ratio inp inn inq out ib en vdd vss

* Invert the enable
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static load only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to keep off-state leakage low

* Receive ib
xdiode ib ib sd vss sg13_lv_nmos w=5u l=20u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 10 units of 0.5/20, 100 um2 for 0.9% of A at code 0 and slow_cold
xsd sd en vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same drop as the tail switches

* Sink the split tail
xtail1 s1 ib t1 vss sg13_lv_nmos w=5u l=20u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 1:1 with the diode
xst1 t1 en vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 1 mV drop at 4 uA
xtail2 s2 ib t2 vss sg13_lv_nmos w=5u l=20u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 1:1 with the diode
xst2 t2 en vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 1 mV drop at 4 uA

* Input pair
* The inn side is 20 identical fingers: one on inn and 19 on inq. Every cell ties inq to inn except
* the VGA's fractional load, which ties inq to vcm and so conducts a twentieth of a cell.
* The whole tail current is signal current. Gm is held near 10 uS at 0.6 uA by the degeneration,
* so the fold and mirror nodes run at the full tail current.
xin1 f1 inp s1 vss sg13_lv_nmos w=4u l=1u ng=20 as=0.82p ad=0.76p ps=12.6u pd=11.6u $ 4 um2 sets only offset, small Cgs on n3 and n4, 0.2 um fingers to match the inn side
xin2 f2 inn s2 vss sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ one finger of the 20, the unit of the fractional load
xin2q f2 inq s2 vss sg13_lv_nmos w=3.8u l=1u ng=19 as=0.752p ad=0.752p ps=11.52u pd=11.52u $ the other 19 fingers

* Degenerate between the sources
xrdeg s1 s2 vss rppd w=0.5u l=120u b=0 $ about 63 kOhm, Gm 10.8 uS at 0.7 uA and 20 uS at 4 uA

* Fold the drain currents
xsp1 a1 enb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 11 mV drop at 8 uA
xsrc1 f1 pb a1 vdd sg13_lv_pmos w=15u l=2u ng=10 as=3.06p ad=2.55p ps=22.08u pd=18.4u $ 10 units of xpbd, 2 ib, so the fold branch carries ib
xpc1 o1 pcas f1 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for 0.7 V output at slow_cold
xsp2 a2 enb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 11 mV drop at 8 uA
xsrc2 f2 pb a2 vdd sg13_lv_pmos w=15u l=2u ng=10 as=3.06p ad=2.55p ps=22.08u pd=18.4u $ 10 units of xpbd, 2 ib
xpc2 out pcas f2 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for 0.7 V output at slow_cold

* Mirror into the output
* This cell serves the VGA and OTA3, whose ratios set A and gm3/gm1. Their lags cancel in A and
* OTA3 is off in band-stop, so they take the larger mirror that OTA1 and OTA2 cannot.
* The cascode is self-biased from o1, so no bias branch is needed. Its headroom sets the low output limit at slow_cold.
xnc1 o1 o1 m1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide for low Vgs, o1 stays under 0.87 V at 4 uA and slow_cold
xmir1 m1 m1 q1 vss sg13_lv_nmos w=8.4u l=16.8u as=2.856p ad=2.856p ps=17.48u pd=17.48u $ 141 um2, 16 times the gm_cell mirror, for 1% notch sigma at code 0 and slow_cold
xsm1 q1 en vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same drop as xsm2
xnc2 out o1 m2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to xnc1
xmir2 m2 m1 q2 vss sg13_lv_nmos w=8.4u l=16.8u as=2.856p ad=2.856p ps=17.48u pd=17.48u $ equal to xmir1
xsm2 q2 en vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts the output branch when off

* Bias the fold sources
xsp3 a3 enb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same drop as xsp1 at one fifth of its current density
xpbd pb pb a3 vdd sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ one fold source unit
xpbs pb ib t3 vss sg13_lv_nmos w=1u l=20u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ two tail units, ib/5
xst3 t3 en vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, stacks with xpbs to cut leakage

* Bias the fold cascodes
* The stacked pair drops the fold source Vds in its long top device. xpcd must run at the current
* density of xpc1, or the fold sources fall into triode and take up to a fifth of the signal, with
* a mismatch of its own that doubles the spread of Gm.
* In weak inversion the top device drops a few UT whatever the current, so it is 1/12. At 1/8 the
* fold sources sat near 3.4 UT at code 0, and the bias chain's mismatch set half the spread of A.
* At 1/20 the fold sources took so much at code 15 that xpc2 kept only 28 mV at slow_cold.
xsp4 a4 enb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same drop as xsp1
xpct y4 pcas a4 vdd sg13_lv_pmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1/12, near 4 UT on the fold sources at code 0 and 110 mV left to xpc2 at code 15
xpcd pcas pcas y4 vdd sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ a fifth of xpc1 at a fifth of its current
xpcs pcas ib t4 vss sg13_lv_nmos w=1u l=20u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ two tail units, ib/5
xst4 t4 en vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, stacks with xpcs to cut leakage
xpcoff pcas en vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, pulls pcas up when off

* Load the inner nodes
* Wiring from the extracted layout of gm_core (signoff extract), read on a VGA input cell
* m1 and m2 were read on the drawing with the 4.2/8.4 mirror and not again after the 8.4/16.8 one.
xwire_s1 s1 vss cparasitic c=95f
xwire_s2 s2 vss cparasitic c=76f
xwire_f1 f1 vss cparasitic c=56f
xwire_f2 f2 vss cparasitic c=51f
xwire_o1 o1 vss cparasitic c=7f
xwire_m1 m1 vss cparasitic c=16f
xwire_m2 m2 vss cparasitic c=4f

.ends gm_cell_ratio
