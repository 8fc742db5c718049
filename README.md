# doorway-biquad

doorway-biquad is a reconfigurable second-order gm-C filter for IHP SG13G2. Three matched OTAs and a unit-ratio VGA drive two cap_cmim capacitors, C1 of 5 pF from the input to the filter node and C2 of 10 pF to ground. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a shifted zero, first-order high-pass or direct transfer, chosen by static mode pins, with f0 set by a 4-bit code. No switch sits in the signal path: a function is chosen only by turning transconductors off or by setting the VGA gain to 1, 0.5 or 2. The headline figure is a band-stop notch of at least 30 dB at a Butterworth pole near 450 kHz, for removing a pilot tone from the low-speed monitor channel of an optical-link transceiver.

The topology follows "Reconnection-less electronically reconfigurable filter based on OTAs and a VGA" (Elektronika ir Elektrotechnika, 2019), Section II. Every block is hand-written SPICE on sg13_lv devices, for a 1.08 to 1.32 V supply and -40 to 85 C.

## Block diagram

```
              +------------------- C1 5 pF -------------------+
              |                                               |
 vin --+-- n1 +--[VGA: inputs 1/1/2 cells, load 2 cells]-- n4 |
       |      |                                         |     |
       |      +--[keeper gk (v1 - v3), DT only]-----+   |     |
       |                                            v   v     |
       +--[OTA3 gm3 (vcm - v1)]-------------------> n3 <------+---[buffer]--- vout (2 pF)
                                                   ^ |
                    n2 --[OTA1 gm1 (v2 - v3)]------+ |
                    ^                                |
                    +--[OTA2 gm2 (v4 - v3)]<--- n4, n3
                    |
                    +--[hold (vcm - v2), DT only]<--- vcm
                    |
                  C2 10 pF (two 5 pF devices), bottom plate to vss through the C2 lead

 en, mode[2:0], code[3:0] --[mode_decoder, sg13g2 cells]--> cell enables, VGA segments, 7-bit bank word
 iref 2 uA --[tune_bank]--> code current to the OTA and VGA cells and the C2 lead, fixed currents to keeper and buffer
```

K(s) = (s^2 C1 C2 - s C2 gm3 + A gm1 gm2) / (s^2 C1 C2 + s C2 gm1 + gm1 gm2), with gm1 = gm2 and C2 = 2 C1, so Q = 0.707 at every code.

## Modes

| mode[2:0] | Function | OTA1 | OTA2 | OTA3 | Keeper | A |
|---|---|---|---|---|---|---|
| 000 | direct transfer (DT) | off | off | off | on | input cells off |
| 001 | first-order high-pass (HP1) | on | keeper | off | off | 0 |
| 010 | second-order high-pass (HP2) | on | on | off | off | 0 |
| 011 | band-stop (BS) | on | on | off | off | 1 |
| 100 | high-pass, zero below f0 (HPZ) | on | on | off | off | 0.5 |
| 101 | high-pass, zero above f0 (HPZ+) | on | on | off | off | 2 |
| 110 | all-pass (AP) | on | on | on | off | 1 |
| 111 | reserved, decoded as DT | | | | | |

With en low every block is off and every decoder output is 0. In direct transfer a dedicated keeper cell drives gk (v1 - v3) into n3, so v3 follows v1 at every frequency. The keeper runs at 20 uA, so its corner lies near 10 f0 at code 8 and the gain depends little on Cp3. A small hold cell keeps n2 at vcm in direct transfer, so that a filter mode selected afterwards starts near its operating point. Both cells share the 500 nA keeper leg of the bank and are off in every other mode. In HP1 the OTA2 cells run at a fortieth of the code current, so the second pole stays a fixed ratio below the corner at every code.

## VGA and notch compensation

The VGA load is two diode-connected cells and stays on in every mode, so that n4 and the OTA2 input sit at vcm. The gain is set by the input cells alone, one, two or four of them for A = 0.5, 1 and 2, so the n4 pole and the Cp3 error are the same in every gain setting. Every VGA cell runs at the code current, and the n4 pole therefore keeps a fixed ratio to f0. A 100 fF cap_cmim on n4 holds the load-loop phase margin above 55 degrees.

The notch depth rests on the net excess phase at f0 of OTA1, OTA2 and the VGA. C2's bottom plate returns to vss through c2_lead, an nmos in triode at Vds = 0 in series with rppd. The triode device is biased from a diode-connected replica of the gm_cell input device that carries a copy of the code current, so the lead w C2 R follows the 1/gm part of a cell's 1/Gm, and the rppd follows the degeneration part. No lead is placed inside the cells. The block deck `benches/lag_budget.sp` prints each lag and the lead at codes 0, 8 and 15 at typical:

| Code | f0 | One cell | VGA | C2 lead | Net |
|---|---|---|---|---|---|
| 0 | 193.6 kHz | -18.6 mrad | -38.2 mrad | +76.6 mrad | +1.2 mrad |
| 8 | 454.8 kHz | -20.4 mrad | -38.4 mrad | +76.5 mrad | -2.6 mrad |
| 15 | 879.2 kHz | -13.5 mrad | -38.9 mrad | +66.8 mrad | +1.0 mrad |

These figures come from the schematic with the wiring of the drawn core as wire loads (plain ngspice of the deck, typical). The lead is set by 22 triode replicas.

OTA1 and OTA2 count once each in the net figure. If you change a cell, the n4 capacitance or the bank, rerun this deck first and set the triode width and the rppd length of c2_lead so that the net stays near zero at all three codes. The decks `lag_budget.sp` and `vga_pm.sp` name the bank words of codes 0, 8 and 15, so update them whenever you regenerate the code table.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | in | signal, DC at vcm, from a source of 1 kOhm or less |
| vout | out | buffered output, 2 pF load |
| vcm | in | 0.60 V reference, gate loads only, source impedance up to 10 kOhm |
| iref | in | 2 uA reference current into the block |
| en | in | 1 turns the filter on |
| mode[2:0] | in | function, static |
| code[3:0] | in | f0 code, static |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout

gm_core is drawn by `layout/gm_core.py` from the kit's PCells: two rows of cells in common centroid from one pattern string, with dummy cells at the row ends, the filter nodes on Metal4 in a shared channel, and the tune_bank as a unit array beside them. It measures 594.6 by 386.5 um and carries 79, 53, 101 and 89 fF of wiring on n1 to n4. C1, C2, c2_lead, the buffer and the decoder are not drawn yet. The layout guide (`doc/layout.md`) describes the drawing, and the schematic carries the drawn wiring as wire loads.

![gm_core layout](doc/gm_core.png)

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no layout yet). "Worst" is the worst value over the corners typ, slow_cold and fast_hot, and over -40 and 85 C where the row asks for both temperatures. The rows marked "met" or "missed" were run bench by bench with `signoff sim` on the present circuit. The rows marked "not rerun" still hold the figures of the last full `signoff run`, which was made on the previous cell (input pair with a dump half, lead capacitor in each cell, fixed rppd in series with C2), and must be read again.

| Row | Limit | Worst | Where | Other values | Status |
|---|---|---|---|---|---|
| f0 at code 0 | at most 300 kHz | 263.8 kHz | fast_hot, -40 C | down to 149.2 kHz | met |
| f0 at code 15 | at least 600 kHz | 713.3 kHz | slow_cold, 85 C | up to 1136.6 kHz | met |
| notch depth, code 8 | at least 30 dB | 55.6 dB | fast_hot, 85 C | 56.3 dB typical at 27 C, up to 67.4 dB | met |
| notch depth, codes 0 and 15 (project row) | at least 30 dB | 43.3 dB | slow_cold, -40 C, code 15 | 50.7 and 50.0 dB typical at 27 C, up to 59.4 dB | met |
| notch position, codes 0 and 15, nominal (project row) | within 4% | +0.60% | typical, 85 C, code 15 | 0.0 to +0.6% | met |
| notch position, 3 sigma of 30 samples | within 4% | -2.75% | typical | about +-2.4% at fast_hot, sigma 0.91% typical and 0.80% fast_hot | met |
| all-pass gain at f0 | within 1 dB | -0.32 dB | fast_hot, -40 C | -0.32 to -0.26 dB | met |
| all-pass gain, 3 sigma of 30 samples | within 1 dB | -0.78 dB | typical | -0.78 to +0.11 dB | met |
| direct-transfer offset, 3 sigma, codes 0 and 15 | within 15 mV | -15.0 mV | fast_hot, codes 0 and 15 | sigma 3.97 mV at fast_hot, typical and slow_cold not rerun | pending |
| HD3, HP2, 40 mVpp at 4 f0 | below -40 dBc | -74.6 dBc | slow_cold | down to -89.0 dBc | met |
| HD3, HP2, 100 mVpp at 4 f0 (stretch) | below -40 dBc | -61.3 dBc | slow_cold | down to -64.1 dBc | met |
| buffer phase margin, 2 pF | at least 55 deg | 74.4 deg | fast_hot, 85 C | 84.0 deg at slow_cold and -40 C | not rerun |
| VGA load-loop phase margin, A = 0.5, 1 and 2, codes 0, 8 and 15 | at least 55 deg | 65.8 deg | fast_hot, 85 C | up to 69.3 deg | met |
| start-up after the supply ramp | at most 100 us | 3.0 us | slow_cold, -40 C | 0.59 us at fast_hot and 85 C | met |
| power, code 15, every block on | at most 500 uW | 275.2 uW | typical | | met |
| whole-circuit pilot rejection, typical | at least 30 dB | 48.2 dB | typical | pilot at 455.4 kHz | met |
| whole-circuit pilot rejection | at least 30 dB | 48.2 dB | typical | 50.2 dB at slow_cold, 52.0 dB at fast_hot | met |
| gm/go of one gm_cell (project row) | at least 100 | 437 | slow_cold, 85 C | 539 typical | met |
| excess phase of one gm_cell at 450 kHz (project stretch row) | within 0.5 deg | -1.01 deg | slow_cold, 85 C | -0.84 deg typical | missed |
| direct-transfer gain, 1 kHz to 10 f0 (project rows) | -1 to +0.5 dB | -0.80 dB | fast_hot | -0.68 to -0.02 dB typical | met |
| direct-transfer 10 mV step, least output over the step (project row) | at least 0.8 | 0.86 | fast_hot | 0.95 typical | not rerun |

The gm_cell excess-phase row misses by design. The cell carries no lead of its own, and its lag is taken by the C2 lead (see above).

The f0 code table, generated at typical from a sweep of the bank word, puts code 0 at 193.6 kHz (word 6), code 8 at 454.8 kHz (word 20) and code 15 at 879.2 kHz (word 115) on the schematic. The sweep bench `codes` reads code 8 at 454.9 kHz and steps between adjacent codes from 7.1% to 18.1%, so the stretch row on the largest step (15%) is missed at the low codes, where one bank word is already a step of 10 to 17%. A gm_cell at the code-8 bias (625 nA) gives 10.1 uS, gm/go of 539 and -0.84 degrees of excess phase at 450 kHz at typical (bench `gm_cell`). Over 30 mismatch samples its Gm has a sigma of 1.9% (plain ngspice with the kit's mismatch models, 750 nA, typical).In direct transfer the keeper corner is at 283 kHz with 0.71 degrees at typical and 1.47 degrees at fast_hot (bench `dt`).

The model, the decoder's bench and flow, the filter benches on the drawn core and the datasheet are not built yet. Their rows stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with `read_slang`, Python 3.11, and the sign-off command `signoff`, which the project needs and does not ship. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Set up the Python packages and build the decoder netlist, then run the main job, the whole-circuit band-stop transient at typical:

```
make venv decoder
make bandstop
```

Run the project's tests:

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws gm_core with its cells and the tune_bank into `build/layout/` and writes the netlists that the layout is matched against |
| `make layout-signoff` | signs off the drawn gm_core on `signoff/gm_core.toml` (DRC, LVS, extraction and its block rows) |
| `make signoff` | runs the sign-off of the main configuration |
| `make sim BENCH=notch CORNER=slow_cold` | runs one bench at one corner |
| `make extracted` | runs every bench of the main configuration on the extracted core, with its mismatch samples (about 30 minutes on 8 cores) |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make budget` | prints the error budget |
| `make code-table` | regenerates the code table from a typical-corner sweep |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, keeper, hold, tune_bank, gm_core, c2_lead, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review, plus three block decks that sign-off does not run (`tune_bank.sp`, `gm_cell_sweep.sp`, `lag_budget.sp`), which load the typical models themselves and run under plain ngspice with the kit's OSDI start-up file |
| model/ | the error budget in Python and its tests |
| layout/ | the klayout.db drawing script of gm_core and the drawing checks of gm_cell and tune_bank |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the layout guide |
| tests/ | tests of the project's own measurements and scripts, with their cases |
