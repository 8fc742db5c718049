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

A resistor in series with C2 leads the n2 integrator by w R C2. Its lead grows with frequency just as the lag of a fixed pole does, so the cancellation holds at every code. That design kept the 32 um lead and about 1.3 kOhm (rppd, 2 um by 10 um), chosen to centre the residual between -40 and 85 C at the real code 8 (452 kHz). It held only near code 8, and both fixed leads were later removed (see "Notch held only near code 8").

## VGA loop gain read a floor of 3

The first `vga_pm` bench opened the diode-connected load loop with one series voltage source between n4 and the negative inputs of the load cells. Both sides of that break are capacitive high-impedance nodes, so the reading at high frequency was their capacitance ratio, about 3, and never crossed unity. The bench now closes the loop at DC through 1 GH, injects through 1 F, and keeps replica load cells on n4 so that n4 still carries the negative-input capacitance of the loads.

## Enable edge stopped the transient

The function bench first raised en with a behavioural source whose level ramps in 1 ns. ngspice placed no breakpoint on that corner and stopped with "timestep too small" at the edge. The edge now comes from a PWL source, which the simulator steps onto.

## Direct-transfer offset shifted at fast_hot

With the keeper cell at 125 nA, the direct-transfer offset at fast_hot had a mean of about -13 mV, and its 3 sigma edge reached -26 mV (schematic, `signoff run`). The four disabled cells on n3 leak a few nA each at 85 C, and 125 nA gives the keeper only about 1.7 uS to hold n3 against them. The keeper now runs at 500 nA (four bank units), which cut the shift to about -4 mV and the 3 sigma edge to -16.7 mV. The rest was the keeper cell's own offset of about 4 mV sigma. The dedicated keeper described under "Direct transfer drooped and its offset was too large" closed the row.

## Notch held only near code 8

The two fixed leads (a 1.5 pF MIM across each cell's degeneration resistor and about 1.3 kOhm in series with C2) cancelled about 0.06 rad of raw loop lag at one code and one temperature. At code 15 the notch was 22.9 dB at typical and 18.3 dB at slow_cold and -40 C. The cell lead grows about as (gm R)^2/(gm R + 2)^2 with the code current, while the raw lag ratio falls as 1/(gm R + 2), so the two parted at the high codes. One cell without its lead lagged about 0.02 rad at f0 at every code, most of it in the nmos mirror at half the tail current, and every cell input carried 36 um2 of gate on n3 and n4.

The redesign removes the dump half, so the whole tail current is signal current and the fold and mirror nodes run at twice the current for the same Gm. The input pair shrinks to 4 um2 a device and rppd grows to about 63 kOhm. The VGA switches its input cells (1, 1 and 2) over a fixed load of two cells at the code current, so the n4 pole keeps one ratio to f0 in every gain. C2 returns to vss through c2_lead, a triode nmos biased from a replica of the cell input device at a copy of the code current, in series with rppd. Its lead follows the 1/gm part and the degeneration part of a cell's 1/Gm, so lag and lead keep one ratio over code, temperature and process. The attempts, on the schematic, with the worst case over codes 0, 8 and 15, the three corners and -40 and 85 C:

| Attempt | Design | Worst notch depth | Notes |
|---|---|---|---|
| A1 | no dump half (47 kOhm), switched VGA, 1/16 fractional load, 40-replica lead | 39.1 dB (fast_hot, 85 C, code 15) | notch -1.2 to -1.8% from f0 |
| A2 | A1 without the fractional load | 36.6 dB (fast_hot, 85 C, code 15) | notch -0.2 to +0.6% |
| lead sweep | 50, 32 and 24 triode replicas | 34.8, 39.4 and 48.0 dB (fast_hot, 85 C, code 15) | 24 replicas fell to 39.0 dB at typical, 27 C, code 0 |
| A3 | 32 replicas | 45.5 dB (fast_hot, 85 C, code 15) | |
| A4 | 100 fF on n4, 24 replicas, 550 Ohm | 47.0 dB (typical, 85 C, code 0) | |
| A5, kept | fold-cascode bias fixed, 63 kOhm, new code table, 32 replicas, 650 Ohm | 43.3 dB (slow_cold, -40 C, code 15) | |

A1 and A2 were scratch runs of plain ngspice; A3 to A5 are `signoff sim` of the bench `notch` at codes 0, 8 and 15.

## n4 floated in the high-pass modes

The first switched VGA turned its load off together with its inputs. In the high-pass modes n4 then had no DC path, the OTA2 input drifted, and f0 read 87 kHz. The load now stays on in every mode.

## The fractional load pulled the notch low

With small input gates on n3 the notch already lies 0 to +0.6% from f0 at A = 1, and a sixteenth of a cell as a fractional load moved it 1.6% low. The fractional load was dropped. If the extracted Cp3 needs a correction, it must be a much finer ratio of identical units.

## VGA load loop had 55 degrees

The fixed two-cell load crosses over near the cells' internal poles and left 55.1 degrees of phase margin at fast_hot. A 100 fF cap_cmim on n4 raises it to 65.8 degrees. The lag it adds at f0 is a ratio of capacitances and so tracks, and the C2 lead takes it.

## Fold sources sat in triode

The replica that biases the fold cascodes ran at a fifth of the current density of xpc, so the fold sources had about 60 mV across them. They lost about 17% of Gm, and the Gm sigma of one cell was 2.9%. The replica now runs at the density of xpc with a 1/8 top device, which cut the sigma to 1.9% and raised gm/go.

## Direct transfer drooped and its offset was too large

Above the keeper corner the direct-transfer gain is C1/(C1 + Cp3). At fast_hot and code 8 it was -1.89 dB at n3 at 6 MHz, of which 1.61 dB came from the unbootstrapped input gates of the disabled OTA1 and OTA2 cells, and the buffer added 0.64 dB. The keeper is now a dedicated five-transistor amplifier (spice/keeper.spice) at 20 uA, so its corner lies near 10 f0 and the gain depends little on Cp3. The buffer runs a 12 uA input stage and a 48 uA output stage, and stays within 0.2 dB up to 6 MHz. On the redesigned cells the gain reads -0.33 dB at fast_hot (bench `dt`, schematic). The offset now has a sigma of about 2.1 mV, set by the keeper's 12 um2 input devices and its 72 um2 pmos mirror.

Failures met on the way:
- The keeper's pmos mirror at W/L 6 needed 0.66 V of source-gate voltage at slow_cold and 85 C and left the nmos cascode 20 mV, so the gain at 1 kHz fell to -0.67 dB. A W/L of 18 (36u/2u) and a 0.3/4 cascode diode brought it to -0.09 dB.
- A 0.3/2 cascode diode left the pair 60 to 80 mV, for -0.12 to -0.21 dB at 1 kHz. A denser diode fixed it.
- A buffer with 0.5 pF of compensation and a 12 uA tail had 40 to 51 degrees. The output stage went to 48 uA, Cc to 0.66 pF and Rz to about 6.3 kOhm.
- The first n2 hold pair (2/4) leaked 1.2 nA and 4 nS into n2 at fast_hot when off, because with its tail lifted the pair sits reversed at zero gate-source voltage. A 0.5/8 pair cut this to 0.28 nA and 0.74 nS, against gm1/2000 of about 4.5 nS at code 0.
- The first `dt_leave` bench passed a floating output with 0 us. It now fails unless vout settles near vcm.
- A maximum step of 4 us in `dt_leave` saved about 22% of CPU but read the 3 us test case 4% low, so the bench keeps 1 us.

## Layout wiring

The first drawing of tune_bank and gm_cell met these faults, each fixed in `layout/gm_core.py`:
- Metal2 tracks with a single pin were 0.3 um long and broke M2.d. Every short track is stretched to the minimum area.
- In paired array rows a drain stub of the mirrored upper row fell 0.135 um from a gate stub of the lower row after an in-row tap, and LVS found nmirror shorted to vss. A tap inside an array row now takes a whole unit slot.
- Taps placed one after another moved the centroids of the source-array legs apart by up to 3.2 um. The taps now sit at places mirrored about the row middle.
- Metal3 buses that ended at a Via2 centre broke M3.c1. They extend 0.15 um past each via.
- LVS refused the ideal wire-load capacitors of the schematic. The layout is matched against a copy of gm_core without them, which `make layout` writes.
- On the first drawing of the whole core n2 and n3 ran on adjacent tracks with 143 fF between them. Static tracks and 1.2 um gaps now separate the filter nodes.
- The first drawing of the whole core was a single flat array 1,577 um long and carried 177 to 384 fF on n1 to n4, with which the old notch fell to 26 dB. The redrawn core has two rows of denser cells, the filter nodes on Metal4 in a shorter channel and free columns beside each filter-node exit, which brought n1 to n4 to 79, 53, 101 and 89 fF in ten steps.
- A mirrored array row over a shared channel with one track put the n-wells of dummy cells 0.3 um apart (NW.b). A mirrored row now sits at least two track pitches above the shared channel.
- Input-pair units of 1 um length in two interleaved rows brought the Via1 pads of the rows 0.37 um apart, and LVS found n1, n3 and vss shorted. Units shorter than 1.3 um stay in one row, and the script stops on such an array.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the supply, temperature and passive corners allow, with `make crossings` (no mismatch samples). The target writes nothing to the project. It runs `signoff sim scripts/crossings.toml gm_cell buffer_pm vga_pm offset dt notch --samples 0` at each crossing below, where `scripts/crossings.toml` adds the two corners that cross passives against transistors, and runs every crossing even where one misses a row. These figures are from the resized cells on the extracted core of gm_core (the crossings configuration includes the main one). The VGA and buffer columns are block benches on schematic cells.

| Crossing | Command options | Notch depth, codes 0 / 8 / 15 | Notch position, codes 0, 8 and 15 | Buffer PM | VGA PM | DT gain, least | DT offset, nominal |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C (slow_cold) | `--corner slow_cold --at temp=-40` | 56.3 / 55.2 / 59.3 dB | +0.4 to +2.0% | 73.7 deg | 72.5 deg | -0.14 dB | -0.95 mV |
| ff, 1.08 V, 85 C | `--corner fast_hot --at vdd=1.08 --at temp=85` | 55.6 / 39.1 / 40.2 dB | +0.8 to +2.0% | 64.6 deg | 77.2 deg | -0.14 dB | +0.30 mV |
| ss devices, bcs passives, 1.2 V, -40 and 85 C | `--corner ss_passives_fast --at temp=-40,85` | 36.0 to 38.9 / 34.6 to 36.0 / 28.0 to 41.8 dB | +0.8 to +3.8% | 64.9 deg | 74.3 deg | -0.11 dB | -0.11 to +0.24 mV |
| ff devices, wcs passives, 1.2 V, -40 and 85 C | `--corner ff_passives_slow --at temp=-40,85` | 33.9 to 35.9 / 35.7 to 39.4 / 32.0 to 36.8 dB | +0.4 to +2.0% | 69.1 deg | 72.6 deg | -0.17 dB | +0.64 to +1.34 mV |

No block stopped working. One row was missed: the project row `notch_depth_code_ends` reads 28.0 dB at code 15 and 85 C with slow devices and fast passives, against 30 dB, and the notch there sits +3.2 to +3.8% from f0. It stands in `signoff/pending` as a crossing. Four settings of the C2 lead (14 to 16 triode replicas, 14.5 to 17.5 um of rppd) all left it between 28.8 and 29.8 dB, so it is not a phase residual. It is the headroom of the fold cascode xpc2, which sits at the edge of saturation at the code-15 current with slow devices at 85 C and the fold-cascode bias at 1/12 (`benches/headroom.sp` at 85 C gives -3.6 mV of margin with the output at vcm). A longer xpct would trade it against the spread at code 0. The 40 dB stretch row misses at both passive crossings and at fast_hot with 1.08 V (39.1 dB), as before. The excess phase of one gm_cell misses its stretch row by design at every crossing.

These crossings ran before the notch bench read its minimum from a fitted quadratic, so the notch position was read on a 0.2% grid, which sets the steps of that column.

## Drawn core lagged more than its schematic

The first simulation of the drawn gm_core (extracted by Magic, capacitance only) gave a worst notch of 35.7 dB at fast_hot, 85 C and code 8, where the schematic gave 43.3 dB. The extraction put 35 and 28 fF of wiring on the fold nodes f1 and f2 of each cell, 39 and 24 fF on the degeneration nodes, and 79 to 101 fF on n1 to n4, none of which the schematic carried. The schematic now carries these figures as wire loads in gm_cell and gm_core, read from the extraction (`signoff extract signoff/gm_core.toml gm_core`), and gives 35.4 dB worst with the old lead, close to the extracted figure. The lead was then set to 22 triode replicas instead of 32, which gives a worst case of 44.4 dB on the schematic (typical, -40 C, code 15) over codes 0, 8 and 15, the three corners and both temperature ends (`signoff sim` of the bench `notch`). The lead needs setting again whenever the drawing changes the wiring of f1, f2, s1, s2 or n4.

## Extracted core too slow for every row in CI

Magic extracts one device a finger, so the drawn gm_core held 1,780 transistors and 5,033 capacitors against about 730 transistors in the schematic. A notch run took 337 s of CPU on that netlist against 118 s on the schematic (`signoff sim` of the bench `notch` at typical, one process each), and every row of the main configuration would have cost about 225 CPU-minutes. The project now signs off on its own extraction, `scripts/merge_fingers.py` run by `make pex`, which merges the fingers of each device into one multi-finger device with their junction areas summed on the correct side, and drops the dummies whose four terminals share one net (847 on that drawing, 833 of 2,956 fingers on the drawing of the resized cells, which leaves 609 devices). It keeps every capacitor of Magic's netlist. The same notch run took 118 s on it, and the main configuration runs every row on the drawn core in CI.

## Notch position after the drawing

The locked notch-position row (3 sigma of 30 fixed-seed samples about the mean, within 4%) was met by every earlier design and was missed at slow_cold after the first drawing. The attempts, each from `signoff sim` of the bench `notch` with its 30 samples:

| Attempt | Design | Worst 3 sigma edge | Where |
|---|---|---|---|
| 1 | first circuit, dump-half cells, fractional VGA load at 250 nA | +3.7% | fast_hot, schematic |
| 2 | cells without the dump half, no fractional load, wire loads of 15 to 30 fF | -2.75% (about +-2.4% at fast_hot) | typical, schematic, slow_cold not run |
| 3 | as 2 with the drawn wiring as loads and 22 triode replicas | +4.16% (mean +1.2%, sigma 0.99%) | slow_cold, schematic |
| 3 | the same on Magic's extraction | +5.04% (mean near +0.9%, sigma 1.37%) | slow_cold, extracted |
| 4 | inn side split into 20 fingers of 0.2 um, a fractional load of one finger, 8.8 um2 mirror, 20 triode replicas, old wiring as loads | -3.15% (mean -0.49%, sigma 0.89%) | slow_cold, schematic |
| 5 | as 4 with an 18 um2 mirror and 16 triode replicas | not run with mismatch, nominal notch -1.0 to -2.0% and 39.7 dB at fast_hot, 85 C | schematic |
| 6 | as 4, redrawn, 16 triode replicas and 15 um of rppd in the lead | -3.15% (mean -0.15%, sigma 1.00%) | slow_cold, extracted core |

Two block runs found the random part. Over 30 samples of the bench `gm_core_vga` at slow_cold, bank word 33, the VGA gain at A = 1 had a sigma of 1.58%, and 0.48% with the mismatch of the two mirror devices of each cell turned off (mm_ok=0 in a scratch copy). With every VGA cell free of mismatch, the notch position had a sigma of 0.18% at slow_cold. The VGA's A therefore carries nearly all of it, mostly through the cells' output mirrors.

The fix has two parts. The inn side of every gm_cell is 20 identical fingers, of which one is on inn and 19 are on a pin of their own (inq), tied to inn in every cell but one. That one, the fractional load, ties inq to vcm and so adds a twentieth of a cell to the VGA load at the code current, which sets A to 2/2.05 of its nominal value (0.971 at every corner in `gm_core_vga`). The mirror of every cell doubled to 8.8 um2. Four times the area (attempt 5) lowered the mismatch further but lagged OTA1 and OTA2 by 13 mrad more at code 8, which moved the notch below f0 and cost notch depth, so it was dropped.

## Drawn input pair doubled the filter-node wiring

The 0.2 um fingers of the new input pair need a contact, a gate strap and a stub each, and the array is 40 units wide. After the redraw, Magic's extraction gave 188, 94, 181 and 183 fF on n1 to n4 and 268 fF on vcm, against 79, 53, 101, 89 and 90 fF before, and 73, 61, 56 and 50 fF on s1, s2, f1 and f2 of a cell. A drawing of five unpaired rows was worse (224 fF on n3), and one with the drains routed up beside the gate tracks gave 212 fF on n3. Routing the drains down beside the sources gave the figures above. The extra Cp3 moves the notch up by about 0.8%, which the twentieth of a cell had overcorrected, so the mean now sits within 0.8% of f0 at every code. The extra n4 capacitance raised the VGA lag at code 8 from -39 to -52 mrad, and the C2 lead was set again to 16 triode replicas with 15 um of rppd (about 970 Ohm). `benches/lag_budget.sp` then gives +1.5, -4.4 and +4.8 mrad net at codes 0, 8 and 15 at typical.

## Larger mirror moved the cell exits

The first drawing of gm_cell_ratio kept the mirror row of the gm_cell, with nc2 after sm1. The 4.2/8.4 mirror moved the drain of nc2 4.2 um to the right, out then left the cell four spine columns further along, and inn and inq took other columns in turn. Magic's extraction of gm_core (`signoff extract signoff/gm_core.toml gm_core`) gave 186.4, 94.9, 182.9 and 186.1 fF on n1 to n4, 2.1 fF more on n3 and 3.1 fF more on n4 than the drawing before. Drawing nc2 first gave 186.7 fF on n4. The row is now drawn as mir2, nc2, nc1, mir1, sm1, sm2, which puts out in the gm_cell's column, so both cell types leave their filter-node exits on the same places. The same extraction then gave 187.5, 94.4, 181.0 and 182.6 fF.

The s1 and s2 spines run the whole tail column of 36 rows and on to the input pair, about 300 um, so they carry 105 and 86 fF in an OTA1 cell and 95 and 76 fF in a VGA input cell, against 73 and 61 fF before. In the gm_cell the two spines lie in adjacent columns, which accounts for the 10 fF between the two cell types. The wire loads of both cells carry these figures.

## HD3 figures below -55 dBc move with small netlist changes

At fast_hot the bench `hd3` read -54.2 dBc at 40 mVpp on the schematic with both the fractional load and the larger mirror, but -74.2 dBc with either change alone. With the input at zero amplitude, n2, n3 and n4 stayed within 0.1 mV over 30 us, so nothing drifts or oscillates, and moving the measurement window from 5 to 15 us changed the figure to -59.9 dBc. The figure is therefore taken to be near the numerical floor of the transient at reltol 1e-4, about 15 dB under the -40 dBc limit. A tighter reltol was not tried, because it would lengthen the bench.

## HP1 fell 5 dB under a first-order section

With OTA2 at an eighth of the code current in HP1, the per-mode bench read HP1 5.2 dB under a first-order section at f0/10 at slow_cold (bench `modes`, schematic). At a small current the degenerated pair works nearer its undegenerated gm, so OTA2's Gm share was about 0.2 rather than 0.125, and the second pole sat close to f0/10. OTA2 now runs at a fortieth of the code current in HP1, which gives -0.70 dB at fast_hot, -0.33 dB at typical and -0.27 dB at slow_cold in the CI run.

## VGA loop bench kept an old n4 load

The bench `vga_pm` rebuilds the n4 node of gm_core from cells, and it kept the 15 fF wiring estimate after gm_core took 89 fF from the drawing. The bench now carries the same 89 fF, and the worst margin moved from 61.4 to 65.3 degrees at fast_hot and 85 C.

## Every operating point took gmin stepping

The model bench first ran twelve copies of the extracted gm_core, one for each mode and driven node, and reset the circuit at every code. One code took about 3.5 minutes at typical, so the bench would have cost near an hour a corner. The cause is the operating point: from a cold start ngspice's direct Newton iteration never converges on gm_core, with or without the decoder, and every operating point goes through dynamic gmin stepping (about 500 iterations, 3.4 s for one copy). An AC analysis repeats the operating point, and `alter` does not carry the previous solution over, so each driven node cost a full one. Raising itl1, skipping the direct iteration, source stepping and a transient operating point were all slower. A `.nodeset` of the exact solution converged in 4 iterations, but one taken at a neighbouring code or mode failed as often as not.

The bench now runs one gm_core with a port on each filter node and reads the whole nodal admittance from one S-parameter analysis (`sp`), so a mode at a code costs one operating point. Five modes cover every parameter (AP, HPZ, HPZ+, DT and HP1), and the model bench takes about 6.5 CPU-minutes a corner.

## Reset test passed an ungated output on the RTL

A scratch copy of the decoder with dt_keep left ungated by en counted no unknown output in the RTL reset test, because the RTL sends an unknown mode to the default branch of its case statement. The mapped netlist counted one. The reset test therefore runs on the mapped netlist as well as on the RTL.

## Garbled code-table words read as X

Icarus's `$sscanf` with `%d` accepts x and z digits, so a word written `7'dx7` in a test table was read as X and only showed up as extra failures. The testbench's table reader now refuses unknown values and wants a semicolon right after the number.

## Decoder core came out under 100 um

A core given as 20 20 120 120 um was snapped by the floorplan to 99.84 by 94.5 um, too small for the kit's power ring. The die and core corners now sit on the 0.48 um site and 3.78 um row grid (core 100.8 by 105.84 um), so nothing is snapped. The flow's copy of the standard-cell Liberty is an older revision than the kit's, which reads up to 0.03 ns less slack, so the timing after the flow loads the kit's files.

## All-pass and HPZ+ reach -40 dBc near 55 mVpp

The input-range transient at slow_cold (bench `input_range`, `make input-range`, extracted gm_core) read the largest harmonic of vout at 100 mVpp at -30.1 dBc in AP at f0 and -25.1 dBc in HPZ+ at f0/8, against about -50 dBc in HP2 at 4 f0. In AP, OTA2 sees twice the input, and in HPZ+ n3 carries 233 mVpp at low frequency, which takes the buffer's tail to 41 mV of saturation margin. From 25 to 50 mVpp HD3 grows by 12 to 13 dB, the square law of a smooth cubic term, while the buffer's tail still keeps more than 100 mV of margin; which devices carry the cubic term was not isolated. No row asks for more; the datasheet gives the input range of each mode (about 55 mVpp in AP and HPZ+, at least 100 mVpp elsewhere).

## A cubic written with ** read as an even function

A test stub for the input-range bench wrote vout as x + 2 x**2 + 100 x**3 in a B-source, and the bench read HD2 at -15 dBc with no gain change. ngspice computes `**` from the magnitude of a negative base, so x**3 became |x|^3. The stub now writes products (x*x*x), and the test compares HD2, HD3 and the gain with the known answers.

## The window of the harmonic reading dropped its vectors

Bench `input_range` first failed on every run at its reading check. `linearize` opens a new plot, and the readings taken in the transient's plot were no longer visible there. The bench now checks and reports the headroom readings in the transient's plot before it resamples, and keeps f0, the tone and the window in the constant plot, which every later plot sees.

## CI took 55 minutes once the model was in

The first whole CI with the model bench and the planted C2 slip took 55.1 minutes on 8 cores and 223 CPU-minutes (doorway_biquad 2,904 s of wall time and 12,621 s of CPU, gm_core 352 s and 740 s). Three things made it long. The sign-off queues its runs in the order of the rows, and model_f0 stands after the Monte Carlo rows, so the model bench started 14.7 minutes in and then took 11 to 13 minutes a corner, 80 operating points each. The planted C2 slip reran the whole model bench at all three corners after every other row, two corners at a time, for 20 minutes. The drawing's configuration ran only after the main one. On the same netlist the model bench had taken 6.5 minutes a corner when it was written, so this machine also ran slower that day.

The C2 slip was then caught on bench `model_code8`, the model bench at code 8 alone (row `model_f0_code8`, at typical, about a minute), where it read 13.0% against 3%. Both were removed once the model read its capacitors from filter_caps (see "The model did not see the capacitors"). The two configurations run side by side. Every run skips the direct Newton iteration (`noopiter`), which never converges on the extracted core: the operating points of the model's block benches take about 30% less, and every solution agrees to 1e-6. The all-pass bench reads f0 and 10 f0 from one sweep, so each of its runs takes one operating point fewer, and the model's direct-transfer run, which the code reaches only through the bank, is taken once at code 8. The drawing's configuration runs at a lower priority and takes the cores that the main one leaves idle near its end. With these, `.ci/run` of commit 54ac4c1 took 31.8 minutes on 8 cores and 213 CPU-minutes. Both are over their bounds, 30 minutes and 150 CPU-minutes. The sign-off still runs its rows in the order of the locked rows, so the model bench starts after the Monte Carlo rows, about 18 minutes in; the CPU-minutes stay over the 150 of the design review's CPU bound on this machine, and the operating point of the extracted core (about 660 Newton iterations, 80% of them in the device evaluation) is what the next cut has to take.

## The all-pass sweep missed its own grid

The first all-pass bench that read f0 and 10 f0 from one three-point sweep checked that both points landed within one part in 1e6, and the run at slow_cold and 85 C failed that check: the frequencies reach the sweep as printed values, rounded to seven digits. The check now allows one part in 1e4, which moves the gain at 10 f0 by nothing that the bench can read. A two-point sweep would have been simpler, but ngspice gives a single point for it.

## Notch position and all-pass missed at code 0

At code 0 each cell runs about 190 nA, and the notch position had a sigma of 1.87% at slow_cold (3 sigma edge -5.79%) and the all-pass a sigma of 0.25 dB at typical (edge -1.21 dB), on the first drawn core with the 30 fixed seeds of the sign-off. The random part was split at code 0 and slow_cold on gm_core's schematic, with the VGA gain A and gm3/gm1 read at 1 kHz in one AC run and the mismatch of all but one device group turned off (40 samples, `mm_ok=0` in scratch copies):

| Device group | Sigma of A | Sigma of gm3/gm1 |
|---|---|---|
| tail diode and tails (25 um2 each) | 1.90% | 1.70% |
| output mirror (8.8 um2) | 1.88% | 2.09% |
| fold-cascode bias (xpct, xpcd, xpcs, xpbs) | 1.69% | 1.82% |
| fold cascodes | 0.67% | 0.64% |
| fold sources | 0.49% | 0.78% |
| input pair (the lone inn finger of the fractional load) | 0.79% | 0.20% |
| bank copies | 0.54% | 0.70% |
| every group | 3.41% | 3.00% |

The fold-cascode bias was the surprise. Its top device, xpct at W/L 1/8, drops only about 3.4 UT in weak inversion whatever the current, so at code 0 the fold sources sat at the edge of saturation, took part of the signal, and let the Vt of the bias chain set Gm. The fixes, each checked on the schematic at code 0 and slow_cold with bench `notch` and 30 samples (`signoff sim ... --at code=0`):

| Attempt | Design | Notch position sigma | 3 sigma edge |
|---|---|---|---|
| 1 | every tail 4 times the area at the same W/L, xpct at 1/12, VGA and OTA3 cells (gm_cell_ratio) with a 35 um2 mirror, a twentieth of a cell added to OTA3 | 1.25% | -4.03% |
| 2 | as 1 with a 70 um2 ratio-cell mirror | 1.07% | -3.34% |
| 3, kept | as 1 with a 141 um2 ratio-cell mirror | 0.95% | +3.06% |

With the ratio cells free of mismatch, attempt 1 gave 0.37%, and with only their mirrors free 0.83%, so the mirrors of the VGA cells still carried most of it. OTA1 and OTA2 keep the 8.8 um2 mirror, because OTA1's lag acts on n3 as a negative capacitance and would move the notch. Their tails took the larger area, which adds no lag. The 141 um2 mirror left the VGA load loop at 64.7 degrees at worst (bench `vga_pm`, schematic cells) and the notch at code 0 at 40.9 dB or more at slow_cold.

Failures on the way:
- xpct at 1/20 first cut the bias chain's part of A from 1.69% to 0.14%, but at the code-15 current at slow_cold the fold sources then took so much of the supply that xpc2 kept 28 mV of saturation margin (`benches/headroom.sp`). At 1/12 the bias chain gives 0.61% and xpc2 keeps 110 mV at -40 C.
- The 0.5/10 bias sinks xpbs and xpcs, left beside the new 0.5/20 tail units, did not copy the diode's current to their W/L, because the threshold of the kit's devices still moves between 10 and 20 um of length. The cells lagged 35 mrad at code 0 in place of 27 mrad. They are now two 0.5/20 units each.
- At slow_cold and 85 C at code 15, xpc2 sits at the edge of saturation with the output at vcm, and the notch there is the thinnest of every corner, about 31 dB on the extracted core. It tracks gm/go, not the lead, since lead changes of 10% in either direction moved it by less than 2 dB. The tails sit 39 mV inside triode at the code-15 current at slow_cold, as they did at their old size with the same W/L.

On the extracted core, `.ci/run` of commit 6282009 gave the notch position a sigma of 1.0% at code 0 at slow_cold (3 sigma edge +3.24%), 0.82% at typ and 0.71% at fast_hot, and 0.49 to 0.58% at code 8. The all-pass gain had a sigma of 0.15 dB at code 0 and 0.11 dB at code 8 at typical (edge -0.87 dB). Code 15, where the spread is smallest, is left out of the sign-off and recorded by `make code15-mismatch` (30 samples, extracted core, commit 6282009): the notch position has a sigma of 0.27% at typ, 0.57% at slow_cold and 0.24% at fast_hot, with its 3 sigma edge at +3.68% at slow_cold, because the mean there lies near +2% (the nominal notch sits +1.4 to +2.6% high at code 15 at every corner). The all-pass gain at code 15 has a sigma of 0.064 dB at typical, edge -0.50 dB.

The resized cells changed f0 at the low codes by up to 11% (the fold sources no longer lose signal), so the code table was generated again (`make code-table`, 46 CPU-minutes), and the C2 lead was set again on the extracted core, to 15 triode replicas with 14.5 um of rppd. The all-pass gain read -0.16 to -0.52 dB at typical, because the C2 lead leaves a net lead in the pole loop, which has no VGA in it. A twentieth of a cell added to OTA3 (xota3f, one finger of 20 on n1 on its own bank copy) raises it by about 0.2 dB.

## The model did not see the capacitors

The model bench placed a cap_cmim unit of its own and took C1 as one and C2 as two of it, so a C2 device planted at half its length moved the transistors' f0 and left the model's where it was. C1, C2 and the vcm decoupling are now one subcircuit, filter_caps, built from one 1 pF unit (25.765 um square, 0.9999 pF at typical). The bench characterises it through the sign-off's netlist and writes C1, C2 and each node's capacitance to ground onto the model card. The model now follows a capacitor slip, so the planted slip builds C2 from five of its ten units and is caught by f0_code_low, which reads 373.6 kHz at fast_hot and -40 C against 300 kHz (266.4 kHz without the slip, `signoff sim` of the bench `f0` on the drawing before the resizing). The code-8 model row, which existed only for the old slip, was removed.

Adding the four ports of filter_caps to the model's block deck would have made 11 ports. The cost of ngspice 45's S-parameter analysis grows about tenfold with every port beyond seven: a 13-point sweep of resistors alone took 0.23 s on 7 ports, 1.5 s on 8, 13.6 s on 9 and more than 100 s on 10. filter_caps therefore runs in a four-port deck of its own.

## Sign-off CPU after the wider mismatch rows

The locked rows that run the notch position at codes 0 and 8 and the all-pass at codes 0, 8 and 15 took the runs of the main configuration to about 135 CPU-minutes, counted from single `signoff sim` runs of each bench on the extracted gm_core of the drawing before the resizing and the number of runs the rows make. On the whole circuit, loading the netlist costs about 1.7 s, every reset 1.4 s (it parses the whole netlist again, the kit's models included), every operating point 3 to 7 s and every AC point only 2 to 3 ms. The minutes were taken from the runs themselves:
- The benches change the mode and code pins with `alter` on a level source for each pin, which needs no reset. This removes two resets from each notch and all-pass run, 16 from `codes`, 6 from `modes` and 9 from `vga_pm`, with the same readings.
- The band-stop bench reads its passband and notch from one sweep of 100 points a decade from 0.89 f0 to 10 f0, so a notch run takes two operating points in place of three. The notch comes from a complex quadratic through the lowest point and its two neighbours. That reading agrees with a 0.002% grid within 0.0011% and 0.0073 dB, where the old 0.2% grid was off by up to 0.1% and read deep notches up to 12 dB shallow.
- The notch, all-pass and offset benches step gmin by a factor of 3, which takes about a sixth fewer Newton iterations over 144 operating points of mismatch samples.

A notch run fell from 16.9 to 9.0 s of CPU and an all-pass run from 11.4 to 8.1 s, and the runs then total about 100 CPU-minutes. On the resized cells, `.ci/run` of commit 6282009 took 18.3 minutes on 8 cores, and its two sign-off runs used 126 CPU-minutes (main configuration 1,056 s of wall time and 6,888 s of CPU, drawing 1,016 s and 655 s). KLU, and a gmin factor of 3 in the sign-off's own options, were dropped, because the VGA loop bench then failed its gmin stepping and fell back to source stepping at 3 to 6 times the CPU. Other gmin, iteration and source-stepping settings and nodesets of the top-level nets took as many or more Newton iterations. A nodeset of the exact solution converges in 4 iterations, but the names inside the extracted core are layout coordinates and do not survive a redraw. The all-pass bench also searches f0 from 60 kHz, because at code 0, slow_cold and 85 C f0 lies near 150 kHz, where the old search from 150 kHz found none.

## The all-pass input range narrowed

`make input-range` on the resized cells (commit 8d12d54, extracted gm_core) puts the input range of AP at 34 mVpp at slow_cold and 37 mVpp at typical, against about 58 mVpp before, and that of band-stop at 95 mVpp at slow_cold. HPZ+ keeps about 45 to 50 mVpp. The cause was not isolated. The likely one is the OTA3 fraction, whose single driven finger sees the whole input on its gate without the degeneration that a full cell's pair shares, so it adds a cubic term at a twentieth of a cell. No row asks for the input range of AP. The datasheet gives the new figures.

## Identical fingers lengthened the C2 lead

The drawn C2 lead interdigitates the replica and the triode device from one 2/1 unit finger, so the replica is now two fingers of 2 um and the triode device thirty, in place of four fingers of 1 um and fifteen of 4 um. The lead had rested on that difference in finger width as well as on the ratio of 15. With identical fingers, the resistance from bottom to vss at the code-8 current is 5.19 kOhm at typical (benches/c2_lead.sp on the schematic, and the same to four digits on Magic's extraction) against 4.04 kOhm before, and 4.91 against 3.24 kOhm at slow_cold. Units of 0.5, 1 and 4 um give 5.08 to 5.18 kOhm, so no other unit restores the old value.

Before the lead was set again, `signoff sim` of the bench `notch` at typical over codes 0, 8 and 15 (schematic lead, extracted gm_core, no mismatch) gave these depths:

| Code | Before, 27 C | After, 27 C | Before, -40 and 85 C | After, -40 and 85 C |
|---|---|---|---|---|
| 0 | 46.2 dB | 28.7 dB | 51.1 and 48.0 dB | 27.2 and 30.6 dB |
| 8 | 85.4 dB | 33.1 dB | 57.0 and 51.8 dB | 31.0 and 36.1 dB |
| 15 | 41.3 dB | 36.5 dB | 35.8 and 70.6 dB | 32.6 and 45.5 dB |

The notch position moved by at most 0.14% (code 0, 0.56% to 0.70% from f0). The row `notch_depth` missed at code 0 and -40 C (27.2 dB against 30 dB). `benches/lag_budget.sp` on the schematic gave a net lead of +51, +26 and +7 mrad at codes 0, 8 and 15, where it gave +3, -7 and -2 mrad before.

The replica stays at two units, so the count of triode units and the rppd length set the lead again. The count must be even, because the two rows hold the same number of units with a replica finger in the middle of each. A sweep of `benches/lag_budget.sp` (plain ngspice, schematic, typical, 27 C) gave these net figures at codes 0, 8 and 15, with the resistance from `benches/c2_lead.sp` (schematic, typical):

| Triode units | rppd length | Resistance at code 8 | Net at code 0 | Net at code 8 | Net at code 15 |
|---|---|---|---|---|---|
| 30 | 14.5 um | 5.19 kOhm | +50.7 mrad | +25.7 mrad | +7.0 mrad |
| 38 | 14.5 um | 4.30 kOhm | +18.5 mrad | +0.6 mrad | -4.0 mrad |
| 42 | 14.5 um | 3.98 kOhm | +7.0 mrad | -8.5 mrad | -8.0 mrad |
| 46 | 14.5 um | 3.72 kOhm | -2.6 mrad | -16.0 mrad | -11.2 mrad |
| 40 | 12 um | 3.97 kOhm | +10.4 mrad | -8.8 mrad | -15.0 mrad |
| 42 | 16 um | 4.08 kOhm | +8.2 mrad | -5.7 mrad | -2.6 mrad |
| 44 | 16 um | 3.94 kOhm | +3.2 mrad | -9.6 mrad | -4.3 mrad |
| 42 | 18 um | 4.21 kOhm | +9.9 mrad | -2.0 mrad | +4.5 mrad |
| 44 | 18 um | 4.07 kOhm | +4.9 mrad | -5.9 mrad | +2.8 mrad |
| 46 | 18 um | 3.95 kOhm | +0.3 mrad | -9.5 mrad | +1.2 mrad |
| 50 | 24 um | 4.12 kOhm | -2.7 mrad | -4.7 mrad | +19.7 mrad |

A longer rppd narrows the gap between codes 0 and 8 but lifts code 15 faster (50 units with 24 um), so no setting brings all three to zero. Two settings near the middle were run on the whole filter with `signoff sim signoff/doorway_biquad.toml notch --corner typ,slow_cold,fast_hot --samples 0 --at code=0,8,15 --at temp=-40,85 -j 3` (schematic lead, extracted gm_core, no mismatch). The worst depth of each code over the three corners and both temperature ends:

| Attempt | Lead | Code 0 | Code 8 | Code 15 |
|---|---|---|---|---|
| L1 | 42 units, 18 um | 32.4 dB (slow_cold, -40 C) | 34.8 dB (slow_cold, -40 C) | 32.8 dB (typical, -40 C) |
| L2, kept | 44 units, 18 um | 33.8 dB (slow_cold, -40 C) | 34.9 dB (fast_hot, 85 C) | 33.1 dB (slow_cold, 85 C) |

Comparing the two runs gives the sign of each residual. The residual moves from lead towards lag as the temperature rises, and at code 8 it runs from about +22 mrad at slow_cold and -40 C to about -25 mrad at fast_hot and 85 C. The lead count only shifts this spread, so the 40 dB stretch at code 8 cannot be met at both ends. Scratch copies of `benches/lag_budget.sp` with `.temp` show the same at typical. The net at code 8 falls by 18 to 24 mrad from -40 to 85 C at every setting tried, and the smallest fall (36 units, 8 um) came with -25 mrad at code 15 at 27 C. Code 15 at slow_cold and 85 C moved by under 2 mrad between L1 and L2, because it is set by the headroom of xpc2 (see "Crossings").

The lead is now 44 triode units (22 replicas) with 18 um of rppd (about 1.18 kOhm), which puts the net at +4.9, -5.9 and +2.8 mrad at codes 0, 8 and 15 in `benches/lag_budget.sp`. The whole filter (schematic lead, extracted gm_core, the command above with `--out build/signoff/lead/notch_44_18`, and at 27 C a typical run of the same bench) gives these depths and notch errors:

| Corner | Temperature | Code 0 | Code 8 | Code 15 |
|---|---|---|---|---|
| typ | 27 C | 44.4 dB, +0.57% | 63.0 dB, +0.82% | 38.4 dB, +2.21% |
| typ | -40 C | 38.1 dB, +0.65% | 42.1 dB, +1.03% | 33.2 dB, +2.32% |
| typ | 85 C | 70.4 dB, +0.55% | 44.4 dB, +0.74% | 58.3 dB, +2.18% |
| slow_cold | -40 C | 33.8 dB, +0.48% | 36.1 dB, +0.77% | 41.7 dB, +2.14% |
| slow_cold | 85 C | 41.6 dB, +0.35% | 51.0 dB, +0.49% | 33.1 dB, +1.48% |
| fast_hot | -40 C | 53.7 dB, +0.89% | 51.2 dB, +1.27% | 36.5 dB, +2.63% |
| fast_hot | 85 C | 38.2 dB, +0.84% | 34.9 dB, +0.96% | 47.8 dB, +2.20% |

The rows `notch_depth`, `notch_depth_code_ends` and `notch_position_code_ends` are met on this run, with 33.1 dB worst and a notch error of at most +2.63%. The stretch row `notch_depth_stretch` misses at 8 of the 18 points, among them code 8 at slow_cold and -40 C (36.1 dB) and at fast_hot and 85 C (34.9 dB). The resistance row of the lead was set again around the new typical value (see the layout guide, section "C2 lead").

## Floating metal in the decoder tripled the cost of a run

Before the rows moved onto the extraction of the whole cell, one notch run (bench `notch` at typical and code 8, with the -40 and 85 C runs of the project rows) was taken on both netlists with `signoff sim ... --samples 0`. On the netlist that the sign-off used until then (gm_core extracted and merged, the other blocks from their schematics) the three runs took 39.1 s of CPU. On the first merged extraction of the whole cell they took 122.6 s, 3.1 times as much, with the same readings within the change of the C2 lead.

Magic gives every piece of metal that touches no device a net of its own, tied to ground by a 1e15 Ohm resistor. The routed decoder holds 2,749 fill cells, and their floating pieces made 2,887 such nets and 12,696 of the whole cell's 19,568 capacitors (949 fF of 18.7 pF). A piece of floating metal only puts a few attofarads in series between its neighbours, so `scripts/merge_fingers.py` now drops every net that no device touches, with its resistor and its capacitors, and reports what it dropped. The notch run then read the same depth to 0.001 dB and the same notch to 0.001%, and took 54.4 s in `signoff sim`. Each run replayed alone in plain ngspice took 12.5, 10.9 and 9.9 s on the old netlist (27, -40 and 85 C) and 12.8, 10.9 and 12.8 s on the whole cell. Lumping coupling capacitors under 10 aF or 100 aF to ground as well made the run no faster (13.9 and 13.8 s), so the remaining capacitors stay as Magic wrote them.

## Decoder pins on every side of its block

The stock flow placed the decoder's pins on all four sides of its 141 by 151 um block, mixed between inputs and outputs, so no set of straight wires could reach them from one side. `flow/pins.tcl` (the flow's IO constraints) now puts the inputs on the left side and the outputs on the right side, which faces gm_core. The routed decoder then matched its netlist in signoff's LVS and passed DRC on its own and inside the whole cell, so it is placed inside the top cell.

## A failing drawing script ended with status 0

The first top-level script stopped with `raise SystemExit("error: ...")` when a wire could not be placed. KLayout ends a script that raises SystemExit with status 0 and prints nothing, so make would have gone on with an old GDS. The script now prints the error and calls `sys.exit(1)`, which KLayout passes on.

## The capacitor slip could no longer be planted in the schematic alone

The planted fault `c2_half_units` took five C2 units out of the schematic of filter_caps. With the whole cell signed off on its extraction, the schematic must match the drawing, so that fault would have broken LVS rather than a row. A version that turned the left half of C2 in the array into dummy units, in both views, shorted n1, n3 and c2_bottom in the drawing, because the exits of filter_caps leave through the dummy row in a fixed order and the C2 port moved across the other exits. The fault is now `caps_half_area`: every unit is drawn and captured at 18.22 um square in place of 25.765 um, half its area, so the two views still match. It is built with `make layout pex`. In a patched copy, `signoff sim` of the bench `f0` at fast_hot read 547.2 kHz at code 0 and -40 C against the limit of 300 kHz.

## The drawn cell put the notch high

Once the whole IP was drawn and extracted as one cell, the notch of band-stop sat 0.8 to 1.5% above f0 at codes 0 and 8, against 0.2 to 0.9% on the older netlist. The drawn filter_caps, the buffer input and the top-level wiring add about 70 fF to n3, on top of the Cp3 of about 0.34 pF that one fractional load (A = 2/2.05 of nominal) had been set for. On the extraction of the whole cell the notch error was +0.95% at slow_cold and code 0, +1.42% at fast_hot and code 0 and +1.27% at slow_cold and code 8. The 30-sample row `notch_position` was expected to reach its 3 sigma edge at about +3.95% at slow_cold and code 0, against its limit of 4%.

An extracted netlist of the whole cell with every device of xvfrac and of its bank copy leg doubled, which is electrically two identical fraction cells on two copies of the code current, moved the notch error at code 0 from +0.95 to +0.12% at slow_cold and from +1.42 to +0.60% at fast_hot, and at code 8 and slow_cold from +1.27 to +0.74%. The notch depth did not change.

The fractional load is now two identical cells, xvfrac and xvfrac2, each with one finger of 20 on n4 and each on its own copy leg of the bank (ivc6 and ivc7), so A is 2/2.1 of nominal. The cell array of gm_core gained a column so that the two cells sit on mirrored places, and gm_core is now 863.1 by 678.9 um. The bank columns of the top level moved right by one cell pitch with the array. The extracted wiring of gm_core is now 203, 104, 208 and 217 fF on n1 to n4 and 357 fF on vcm, and the schematic wire loads follow it.

On the extracted whole cell, `signoff sim signoff/doorway_biquad.toml notch allpass --corner typ,slow_cold,fast_hot --samples 0 --at code=0,8,15 -j 3` (with `--out build/signoff/frac/nominal`, and typical at 27 C from the same run) gives these depths and notch errors:

| Corner | Temperature | Code 0 | Code 8 | Code 15 |
|---|---|---|---|---|
| typ | 27 C | 45.4 dB, -0.07% | 79.0 dB, +0.14% | 39.1 dB, +1.47% |
| typ | -40 C | 38.8 dB, 0.00% | 43.0 dB, +0.34% | 33.7 dB, +1.58% |
| typ | 85 C | 60.8 dB, -0.04% | 43.7 dB, +0.06% | 67.6 dB, +1.43% |
| slow_cold | -40 C | 34.3 dB, -0.27% | 36.7 dB, +0.05% | 42.8 dB, +1.31% |
| slow_cold | 85 C | 42.4 dB, -0.35% | 53.2 dB, -0.22% | 33.0 dB, +0.64% |
| fast_hot | -40 C | 57.2 dB, +0.28% | 49.6 dB, +0.64% | 37.2 dB, +1.95% |
| fast_hot | 85 C | 37.8 dB, +0.36% | 34.8 dB, +0.38% | 46.5 dB, +1.54% |

The all-pass gain at f0 of the same run lies between -0.51 dB (slow_cold, code 0, -40 C) and +0.36 dB (slow_cold, code 15, -40 C). The rows `notch_depth`, `notch_position_code_ends` and `allpass_gain` are met, and the stretch row `notch_depth_stretch` still misses, at 5 of its 9 points. The drawn cells moved the notch further down than the doubled netlist did (-0.27 against +0.12% at slow_cold and code 0, +0.05 against +0.74% at code 8). The cause of that difference was not isolated.

The mismatch row at its worst place, `signoff sim signoff/doorway_biquad.toml notch --corner slow_cold --at code=0 --samples 30 -j 3` on the extracted whole cell, gives a notch error of -0.44% mean with a sigma of 0.92%, so the 3 sigma edges lie at -3.21% and +2.33% and the row `notch_position` is met. The VGA load loop keeps at least 72.0 degrees of phase margin (`vga_pm`, schematic cells, slow_cold and -40 C), and the gm_core rows read A = 0.949 to 0.950 at A = 1 on Magic's extraction of gm_core.

## The HPZ+ zero fell under 30 dB at fast_hot

On the extraction of the whole cell, with the C2 lead of 44 triode units and 18 um of rppd and the second fractional load, the HPZ+ zero (A = 2, code 8) reads 26.4 dB at fast_hot and 34.7 dB at slow_cold against the project row's 30 dB (`.ci/run` of commit 51fc804). On the netlist before the whole cell was drawn it read 31.3 and 44.1 dB. The zero sits at 1.41 f0, where the lags and the lead both grow, and the net residual there changes sign between slow_cold at -40 C and fast_hot at 85 C, as it does for the band-stop notch at f0.

The rppd of the C2 lead moves the lead at every corner alike. Three lengths were run with `signoff sim signoff/doorway_biquad.toml modes notch --corner slow_cold,fast_hot --samples 0` on the extracted whole cell (records in `doc/records/hpzp_attempts/`):

| rppd | HPZ+ zero, slow_cold | HPZ+ zero, fast_hot | Band-stop notch, worst | Notch at codes 0 and 15, worst |
|---|---|---|---|---|
| 12 um | 51.1 dB | 24.4 dB | 32.1 dB (fast_hot, 85 C) | 28.5 dB (slow_cold, code 15, 85 C) |
| 18 um, kept | 34.7 dB | 26.4 dB | 34.8 dB (fast_hot, 85 C) | 33.0 dB (slow_cold, code 15, 85 C) |
| 24 um | 29.4 dB | 28.8 dB | 32.7 dB (slow_cold, -40 C) | 30.9 dB (fast_hot, code 15, -40 C) |

At 24 um the two corners are nearly balanced and both stay under 30 dB, so no length of the lead meets the row at both corners, and the longer lead takes the band-stop rows towards their limits. The design keeps 18 um, and the row stands in `signoff/pending` with its three attempts. Meeting it needs a residual that changes less with temperature, which is the same work that the 40 dB stretch of the notch at code 8 needs.

## Start-up stopped on a timestep at slow_cold

On the extraction of the whole cell, the start-up bench at slow_cold and -40 C stopped 4.06 us into the supply ramp with a timestep too small at vcm, in `.ci/run` of commit 51fc804, so the row `startup` had no value there. Replaying the run with `abstol` and `vntol` raised stopped at 4.25 us instead. Holding the largest step to 50 ns, or a `trtol` of 1, carried the run through with the same 4.14 us of settling. The bench now holds the step to 50 ns, and `signoff sim` of the bench at the three corners and both temperature ends gives 0.67 to 4.14 us.

## The whole cell took the sign-off over 150 CPU-minutes

`.ci/run` of commit 51fc804, the first with every row on the extraction of the whole cell, used 152 CPU-minutes in its sign-off runs (main configuration 8,177 s of user and 110 s of system CPU, gm_core 603 s, the whole cell's drawing 179 s, the three other drawings 77 s). Against the previous record the main configuration's runs took 34% longer for the notch, 35% for the all-pass, 21% for the offset and 70% for the model (sums of the time of each run from its files). Replayed alone, one notch run with mismatch took 15.4 s on the whole cell against 13.8 s on the old netlist, and one all-pass run 14.6 against 13.4 s.

The model bench sets each mode of its block benches through a decoder. With the routed decoder (72 cells, 27 of them port buffers) the block deck took 362 s at typical against 242 s with the mapped decoder of `make decoder` (45 cells and the same logic, which the bench `logic` checks); the other blocks' extractions account for the rest of the rise (200 s before the drawing). Its transistor deck changed the code with `alterparam` and a reset 16 times; it now alters the level sources of the code pins, as the benches do, and reads the same f0 at every code. The model bench now uses the mapped decoder for its block decks, and the whole cell, whose f0 the model is compared with, keeps the routed one. Dropping the decoder's own coupling capacitors from the whole cell made a notch run no faster (16.4 s against 15.4 s with other jobs running), so they stay.

The second `.ci/run` (commit 78263e6) passed, with the sign-off at 172 CPU-minutes (main configuration 9,309 s of user and 122 s of system CPU, gm_core 666 s, the whole cell's drawing 191 s, the three other drawings 82 s). The same benches took 14 to 27% longer than in the run before, on the same netlist, so the figure moves by several percent from run to run. The routed decoder was the one part of the whole cell that the old netlist did not have: the flow synthesised the RTL again and added 27 port buffers, 72 cells against the 48 of `make decoder`. Replacing it by the mapped decoder in a replay of one notch run with mismatch took the run from 16.9 to 14.3 s. The flow now places the mapped netlist of `make decoder` (`SYNTH_NETLIST_FILES`) without port buffers (`DONT_BUFFER_PORTS`), and its placement is not timing-driven (`GPL_TIMING_DRIVEN = 0`), which would otherwise remove the netlist's own buffers on the outputs that copy an input and leave two output pins on one net. The routed decoder now holds 50 cells, routes with no violation, and keeps 10.80 ns of setup and 0.17 ns of hold slack. The whole cell has 926 devices after the merge, against 1,038, and the replayed notch run took 16.0 s against 19.8 s on the netlist before, replayed side by side.
