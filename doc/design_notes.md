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
