* Output buffer

.subckt buffer inp inn out ib en vdd vss

* enable inverter
* minimum size, drives switch gates only
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum size, drives switch gates only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias input
* The ib pin is cut off and the gate line held low when en is low. A bank that keeps
* sourcing would otherwise lift the gate line to vdd, and gate tunnelling then leaks
* about 0.3 uA into out at fast_hot.
* under 10 mV drop at 2 uA
xsref ib en bias vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum size, holds the gate line only
xsbias bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one 2u/2u unit at 2 uA, repeated by every mirror
xmdiode bias bias sdiode vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input stage
* six units, 12 uA tail
xmtail tail bias stail vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
* four 4u/1u units, 16 um2, 1.4 mV of offset sigma for the pair, W/L of 16 for the gm behind a 30 MHz unity gain
xmp first inp tail vss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
* four 4u/1u units, 16 um2, 1.4 mV of offset sigma for the pair, W/L of 16 for the gm behind a 30 MHz unity gain
xmn mirror inn tail vss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
* four 4u/0.5u units, 8 um2 for offset, W/L of 32 keeps vsg low enough for a 0.85 V input at slow_cold
xmld mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
* four 4u/0.5u units, 8 um2 for offset, W/L of 32 keeps vsg low enough for a 0.85 V input at slow_cold
xmlo first mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* output stage
* eight load fingers at eight times the load current, so the systematic offset stays under 1 mV
xmout out first sout vdd sg13_lv_pmos w=128u l=0.5u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u
* 24 units, 48 uA, the same current density in xmout as in the loads
xmsink out bias ssink vss sg13_lv_nmos w=48u l=2u ng=24 as=16.32p ad=16.32p ps=112.32u pd=112.32u

* disable switches
* scaled with the branch current so that the mirror ratios hold
xsdiode sdiode en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* scaled with the branch current so that the mirror ratios hold
xstail stail en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* scaled with the branch current so that the mirror ratios hold
xssink ssink en vss vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
* under 3 mV drop at 48 uA
xsout sout enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=9.12p ad=9.72p ps=57.12u pd=61.72u
* small, only pulls the output gate to vdd
xpull first en vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* compensation
* Set the loop for 63 to 76 degrees of margin with a unity gain of 23 to 43 MHz. The follower then
* stays within 0.2 dB up to 6 MHz, which is 10 f0 at code 8 in the fast and cold case.
* about 6.3 kOhm, puts the zero below the output pole for extra phase
xrz first zero vss rppd w=1u l=24u b=0
* about 0.66 pF, bottom plate on out
xcc zero out cap_cmim w=21u l=21u

.ends buffer
