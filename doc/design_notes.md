# Design notes

Each entry is a failure met while building the design, with its cause and the fix that was kept.

## Direct transfer inverted near the keeper pole

Direct transfer was first planned as an all-pass of the three OTAs at keeper current with A = 1. Its magnitude is 1, but its phase passes -180 degrees at the keeper pole, about 18 kHz at code 8. The error budget shows a 10 mV input step coming out at +10 mV, dipping to -2.9 mV and returning. The cause is that an all-pass is not a wire. Direct transfer now turns OTA1, OTA2 and OTA3 off and runs a dedicated keeper cell, gk (v1 - v3) into n3, so v3 follows v1 through C1 at high frequency and through gk at low frequency, for any gk. The bench `dt_step` keeps the case as a row.

## Decoder outputs shorted to its inputs

The synthesised decoder drives some outputs straight from a port (bias_en is en, ota_en[1] equals ota_en[0], vga_seg[0] equals en). Written as a SPICE subcircuit, those ports became one node, which would short en to bias_en. The synthesis script now runs `insbuf` after mapping, so each such output has its own sg13g2_buf_1.

## Tone probe read 3% low

The single-bin probe multiplied vout, which sits at 0.6 V, by the carrier. Over the uneven time steps of a transient, 0.6 V times the carrier does not average to zero, and a 1 mV third harmonic read 0.96 mV. The probe now multiplies the difference from a reference node at vcm, and the known-tone cases read within 0.01 dB.

## Cubic test stub gave no third harmonic

ngspice's `^` in a behavioural source did not keep the sign of a negative base, so the cubic stub of the HD3 test made even harmonics only. The stub multiplies the term out instead.

## Logic pins driven to wrong levels

The bench fixture first drove each mode, code and word pin from a behavioural source of the form `v = v(vdd)*{floor(code/8)}`. ngspice misreads a braced expression inside a behavioural source, so word 8 put 1.6 V on w0 and the code sweep showed f0 in stairs. The bit levels are now `.param` lines, which the sources name without braces, and the bank word sweep rises at every step.

## Code table skipped the low words

The first table gave code 0 the word 6 (105 kHz), because the generator kept room for the higher codes after it had already narrowed the list to words under 210 kHz. It now keeps that room first and then picks the word nearest 210 kHz from below, which is word 12 at 197.8 kHz.

## Operating point at slow_cold fell back to a transient

At slow_cold and -40 C the operating point of the whole circuit failed gmin and source stepping in second-order high-pass and fell back to ngspice's transient start, which took minutes a run. The cause is the disabled cells, whose cut-off inner nodes are held only by pA of leakage. The sign-off options add `rshunt=1e11`, 10 pS from every node to ground, which is 1,600 times below the output conductance of one cell at the code-8 current. The operating point then converges in about 1,000 iterations.

## Whole-circuit runs were too slow for CI

The first band-stop bench took 75 s of CPU a run, most of it in 5,000 AC points at 88 ms each and two operating points of about 9 s. The AC benches now find f0 on a 40-point-a-decade sweep, which the phase crossing interpolates well because the phase is odd about f0, and then search the notch on a 0.2% grid within 6% of f0. The transient benches take the longest step that keeps 20 or more points in a period of their highest tone.

## Notch depth fell with temperature

At code 8 the band-stop notch on v(n3)/v(n1) was 38 dB at typical and 27 C but 25 dB at 85 C (schematic, `signoff sim` of the bench `notch`). The residual at the notch is a loop-phase lag, mostly the n4 pole of the VGA and the fold and mirror poles of the cells, whose gm falls with temperature in weak inversion. Five attempts were recorded at typical, each at -40, 27 and 85 C, with an earlier code table that put code 8 near 618 kHz:

| Attempt | -40 C | 27 C | 85 C |
|---|---|---|---|
| lead capacitor of 16 um a side in each cell | 26.9 dB | 25.9 dB | 21.4 dB |
| lead capacitor of 24 um a side | 32.5 dB | 29.2 dB | 22.9 dB |
| lead capacitor of 32 um a side | 44.9 dB | 38.2 dB | 25.5 dB |
| 32 um lead and 1.5 kOhm in series with C2 | 25.6 dB | 30.8 dB | 36.3 dB |
| 32 um lead and 3 kOhm in series with C2 | 20.5 dB | 23.6 dB | 34.3 dB |

A resistor in series with C2 leads the n2 integrator by w R C2. Its lead grows with frequency just as the lag of a fixed pole does, so the cancellation holds at every code. The kept design has the 32 um lead and about 1.3 kOhm (rppd, 2 um by 10 um), chosen to centre the residual between -40 and 85 C at the real code 8 (452 kHz). fast_hot at 85 C remains short of 30 dB and is listed in `signoff/pending`.

## VGA loop gain read a floor of 3

The first `vga_pm` bench opened the diode-connected load loop with one series voltage source between n4 and the negative inputs of the load cells. Both sides of that break are capacitive high-impedance nodes, so the reading at high frequency was their capacitance ratio, about 3, and never crossed unity. The bench now closes the loop at DC through 1 GH, injects through 1 F, and keeps replica load cells on n4 so that n4 still carries the negative-input capacitance of the loads.

## Enable edge stopped the transient

The function bench first raised en with a behavioural source whose level ramps in 1 ns. ngspice placed no breakpoint on that corner and stopped with "timestep too small" at the edge. The edge now comes from a PWL source, which the simulator steps onto.

## Direct-transfer offset shifted at fast_hot

With the keeper cell at 125 nA, the direct-transfer offset at fast_hot had a mean of about -13 mV, and its 3 sigma edge reached -26 mV (schematic, `signoff run`). The four disabled cells on n3 leak a few nA each at 85 C, and 125 nA gives the keeper only about 1.7 uS to hold n3 against them. The keeper now runs at 500 nA (four bank units), which cut the shift to about -4 mV and the 3 sigma edge to -16.7 mV. The rest is the keeper cell's own offset of about 4 mV sigma, which needs larger input devices in a dedicated keeper, so the row stays listed.
