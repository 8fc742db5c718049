# doorway-biquad

doorway-biquad is a reconfigurable second-order gm-C filter for IHP SG13G2. Three matched OTAs and a unit-ratio VGA drive two cap_cmim capacitors, C1 of 5 pF from the input to the filter node and C2 of 10 pF to ground. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a shifted zero, first-order high-pass or direct transfer, chosen by static mode pins, with f0 set by a 4-bit code. No switch sits in the signal path: a function is chosen only by turning transconductors off or by setting the VGA gain to 1, 0.5 or 2. The headline figure is a band-stop notch of at least 30 dB at a Butterworth pole near 450 kHz, for removing a pilot tone from the low-speed monitor channel of an optical-link transceiver.

The topology follows "Reconnection-less electronically reconfigurable filter based on OTAs and a VGA" (Elektronika ir Elektrotechnika, 2019), Section II. Every block is hand-written SPICE on sg13_lv devices, for a 1.08 to 1.32 V supply and -40 to 85 C.

## Block diagram

```
              +------------------- C1 5 pF -------------------+
              |                                               |
 vin --+-- n1 +--[VGA: inputs 1/1/2, load 2 + 1/20 cells]- n4 |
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

The notch sits at sqrt(A (C1 + Cp3)/C1) f0, so the capacitance on n3 would put it about 1% high. A fractional load corrects A as a ratio of identical units. The inn side of every gm_cell is 20 identical fingers, one on inn and 19 on the cell's inq pin, which every cell ties to inn except the fractional load. That cell ties inq to vcm, so it adds a twentieth of a cell to the load, at the code current, and A is 2/2.05 of its nominal value in every gain and at every corner (0.971 at A = 1 in the gm_core rows).

The notch depth rests on the net excess phase at f0 of OTA1, OTA2 and the VGA. C2's bottom plate returns to vss through c2_lead, an nmos in triode at Vds = 0 in series with rppd. The triode device is biased from a diode-connected replica of the gm_cell input device that carries a copy of the code current, so the lead w C2 R follows the 1/gm part of a cell's 1/Gm, and the rppd follows the degeneration part. No lead is placed inside the cells. The block deck `benches/lag_budget.sp` prints each lag and the lead at codes 0, 8 and 15 at typical:

| Code | f0 | One cell | VGA | C2 lead | Net |
|---|---|---|---|---|---|
| 0 | 193.6 kHz | -26.9 mrad | -50.8 mrad | +106.0 mrad | +1.5 mrad |
| 8 | 454.8 kHz | -29.8 mrad | -51.9 mrad | +107.2 mrad | -4.4 mrad |
| 15 | 879.2 kHz | -19.0 mrad | -53.0 mrad | +95.8 mrad | +4.8 mrad |

These figures come from the schematic cells with the wiring of the drawn core as wire loads (plain ngspice of the deck, typical). The lead is set by 16 triode replicas and 15 um of rppd.

OTA1 and OTA2 count once each in the net figure. If you change a cell, the n4 capacitance or the bank, rerun this deck first and set the triode width and the rppd length of c2_lead so that the net stays near zero at all three codes. The decks `lag_budget.sp` and `vga_pm.sp` name the bank words of codes 0, 8 and 15, so update them whenever you regenerate the code table.

## Mode decoder

The decoder (`rtl/mode_decoder.sv`) is combinational. Yosys maps it to sg13g2 standard cells (`make decoder`), and the whole circuit simulates the mapped netlist at transistor level. With en low every output is 0.

| Output | Drives | High, with en high |
|---|---|---|
| bias_en | tune_bank and buffer | always |
| ota_en[0], ota_en[1], ota_en[2] | the cells of OTA1, OTA2 and OTA3 | as in the mode table |
| ota2_keep | tune_bank, which sets OTA2 to a fortieth of the code current | HP1 |
| dt_keep | keeper and hold | DT and the reserved mode 111 |
| vga_load | VGA load and fractional load | always |
| vga_seg[0], vga_seg[1], vga_seg[2] | VGA input cells, 1, 1 and 2 of them | 001 for A = 0.5, 011 for A = 1, 111 for A = 2 |
| word[6:0] | tune_bank | the bank word of the code table |

`make logic` (the sign-off bench `logic`) runs two Icarus testbenches, each on the RTL and on the mapped netlist of `make decoder` with the kit's cell models, and adds the counts of the two netlists. The testbench drives all 256 combinations of en, mode and code and compares every output with a mode table of its own and with the words that it reads from the committed code table (`failures`). The reset test starts with every input unknown and counts the outputs that are still X or Z where they must be known (`unknown_outputs`):

| Step | en | mode | code | Outputs that must be known |
|---|---|---|---|---|
| 1 | X | X | X | none |
| 2 | 0 | X | X | every output |
| 3 | 1 | 000 to 111 in turn | X | every output but word |
| 4 | 1 | 000 to 111 in turn | 8 | every output |

Note that the RTL sends an unknown mode to the default branch of its case statement, so an ungated output can look known there. The mapped netlist carries X through its gates and is the stricter of the two.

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

gm_core is drawn by `layout/gm_core.py` from the kit's PCells: two rows of cells in common centroid from one pattern string, with dummy cells at the row ends, the filter nodes on Metal4 in a shared channel, and the tune_bank as a unit array beside them. It measures 637.7 by 428.7 um and carries 188, 94, 181 and 183 fF of wiring on n1 to n4. C1, C2, c2_lead, the buffer and the decoder are not drawn, and are simulated from their schematics. The layout guide (`doc/layout.md`) describes the drawing. The schematic of gm_core carries the drawn wiring as wire loads, for block decks and for runs without the layout.

![gm_core layout](doc/gm_core.png)

## Results

The main configuration, `signoff/doorway_biquad.toml`, holds every locked row and the project's own rows. It simulates gm_core from its extracted layout (Magic's capacitance extraction with the fingers merged, `make pex`), and C1, C2, c2_lead, the buffer and the decoder from their schematics, which carry junction areas. The figures below are from `.ci/run` on a clean clone of this revision with an empty HOME, which took 15.2 minutes on 8 cores. Its two sign-off runs used 91 CPU-minutes (doorway_biquad 655 s of wall time and 4,940 s of CPU, gm_core 232 s and 487 s), then 56 tests passed. "Worst" is the worst value over the corners typ, slow_cold and fast_hot, and over -40 and 85 C, codes and mismatch samples where the row asks for them. The rows of the buffer, the VGA load loop and one gm_cell come from block benches that instance schematic cells with the drawn wiring as wire loads.

| Row | Limit | Worst, extracted gm_core (CI) | Status |
|---|---|---|---|
| f0_code_low | at most 300 kHz | 266.3 kHz (fast_hot temp=-40) | met |
| f0_code_high | at least 600 kHz | 725 kHz (slow_cold temp=85) | met |
| notch_depth | at least 30 dB | 45.59 dB (typ temp=-40) | met |
| notch_depth_stretch | at least 40 dB | 46.45 dB (slow_cold) | stretch, met |
| notch_position | at least -4 and at most 4 % | -3.15 % (slow_cold, 3sigma of 30 samples) | met |
| allpass_gain | at least -1 and at most 1 dB | -0.4664 dB (slow_cold temp=85) | met |
| allpass_gain_mismatch | at least -1 and at most 1 dB | -0.8918 dB (typ, 3sigma of 30 samples) | met |
| direct_offset | at least -15 and at most 15 mV | 8.344 mV (fast_hot code=15, 3sigma of 30 samples) | met |
| hd3_40mvpp | at most -40 dBc | -61.82 dBc (typ) | met |
| hd3_100mvpp | at most -40 dBc | -55.75 dBc (typ) | stretch, met |
| buffer_phase_margin | at least 55 deg | 62.97 deg (fast_hot temp=-40) (block bench on schematic cells) | met |
| vga_phase_margin | at least 55 deg | 65.33 deg (fast_hot temp=85) (block bench on schematic cells) | met |
| startup | at most 100 us | 3.15 us (slow_cold temp=-40) | met |
| power | at most 500 uW | 322.3 uW (typ) | met |
| function_typ | at least 30 dB | 43.71 dB (typ) | met |
| function | at least 30 dB | 43.71 dB (typ) | met |
| model_f0 | at most 3 % | not built | pending, not built |
| logic_bench | at most 0 | 0 (RTL and mapped netlist, `signoff sim` of the bench logic, not yet in CI) | met |
| logic_reset | at most 0 | 0 (RTL and mapped netlist, `signoff sim` of the bench logic, not yet in CI) | met |
| flow_violations | at most 0 | not built | pending, not built |
| flow_setup_slack | at least 0 ns | not built | pending, not built |
| flow_hold_slack | at least 0 ns | not built | pending, not built |
| notch_depth_code_ends (project row) | at least 30 dB | 36.19 dB (typ code=15 temp=-40) | met |
| notch_position_code_ends (project row) | at least -4 and at most 4 % | 0.8005 % (fast_hot code=15 temp=-40) | met |
| gm_cell_gm_over_go (project row) | at least 100 | 491.2 (slow_cold temp=85) (block bench on schematic cells) | met |
| gm_cell_excess_phase (project row) | at least -0.5 and at most 0.5 deg | -1.9 deg (fast_hot) (block bench on schematic cells) | stretch, missed |
| code_steps_largest (project row) | at most 15 % | 17.86 % (typ) | stretch, missed |
| code_steps_smallest (project row) | at least 5 % | 6.984 % (typ) | stretch, met |
| direct_gain_flat (project row) | at least -1 dB | -0.1328 dB (slow_cold) | met |
| direct_gain_peak (project row) | at least -1 and at most 0.5 dB | -0.05605 dB (fast_hot) | met |
| direct_step (project row) | at least 0.8 | 0.9911 (slow_cold) | met |
| hpz_zero_position (project row) | at least -4 and at most 4 % | -0.4002 % (fast_hot) | met |
| hpz_zero_depth (project row) | at least 30 dB | 49.23 dB (slow_cold) | met |
| hpzp_zero_position (project row) | at least -4 and at most 4 % | -0.4001 % (typ) | met |
| hpzp_zero_depth (project row) | at least 30 dB | 46.86 dB (fast_hot) | met |
| hp1_shape_low (project row) | at least -1 and at most 1 dB | -0.6599 dB (fast_hot) | met |
| hp1_shape_f0 (project row) | at least -1 and at most 1 dB | 0.3478 dB (fast_hot) | met |
| passband_hp1 (project row) | at least -1 dB | -0.5353 dB (slow_cold) | met |
| passband_hp2 (project row) | at least -1 dB | -0.4462 dB (slow_cold) | met |
| passband_hpz (project row) | at least -1 dB | -0.4887 dB (slow_cold) | met |
| passband_hpzp (project row) | at least -1 dB | -0.6149 dB (slow_cold) | met |
| direct_leave (project row) | at most 20 us | 4.105 us (typ code=0 temp=85) | met |

`signoff/gm_core.toml` signs off the drawing itself on Magic's own extraction (SIGNOFF PASS in the same CI run, zero DRC errors, an LVS match, 273,410 um2 and 10,585 fF of wiring):

| Row | Limit | Worst, extracted layout (CI) | Status |
|---|---|---|---|
| ota1_gm_code8 | 15 to 30 uS | 25.58 uS (fast_hot) | met |
| vga_gain_half | 0.45 to 0.55 | 0.4859 (slow_cold) | met |
| vga_gain_one | 0.9 to 1.1 | 0.9709 (slow_cold) | met |

The VGA gains read 2/2.05 of their nominal values, which is the fractional load at work. The planted faults (a buffer zero resistor drawn at a tenth of its length, and a bank copy leg drawn on the wrong drain in the layout) were both caught in the same CI run.

The notch position over the 30 mismatch samples at slow_cold has a sigma of 1.0% about a mean of -0.15% (`signoff sim` of the bench `notch`, with the seeds of CI), and the nominal notch lies within -0.6 and +0.8% of f0 at codes 0, 8 and 15 at every corner and temperature end. The code table, generated at typical from a sweep of the bank word on the cell before its input pair was split, puts code 0 at 193.6 kHz (word 6), code 8 at 454.8 kHz (word 20) and code 15 at 879.2 kHz (word 115). On the extracted core code 8 reads 454.0 kHz at typical. Its largest step, 17.9% at the low codes, misses the 15% stretch row, because there one bank word is already a step of 10 to 17%. The excess phase of one gm_cell misses its stretch row by design, because the cell carries no lead of its own and its lag is taken by the C2 lead. The crossings of process, supply, temperature and passives are recorded in `doc/design_notes.md`.

The model, the decoder's flow and the datasheet are not built yet. Their rows and items stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with `read_slang`, Icarus Verilog 13, KLayout, Magic and Netgen, Python 3.11, and the sign-off command `signoff`, which the project needs and does not ship. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Set up the Python packages and build the decoder netlist, then run the main job, the whole-circuit band-stop transient at typical. It draws and extracts gm_core first, because the main configuration simulates the drawn core.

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
| `make pex` | extracts the drawn gm_core with Magic (`signoff extract`) and merges its fingers into `build/spice/pex/gm_core.spice`, the netlist that the main configuration simulates |
| `make magic-extracted` | runs every bench of the main configuration on Magic's own netlist instead, as a check of the merge (about 2.6 times the CPU) |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make budget` | prints the error budget |
| `make code-table` | regenerates the code table from a typical-corner sweep |
| `make logic` | runs the decoder's testbench and reset test in Icarus, on the RTL and on the mapped netlist |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, keeper, hold, tune_bank, gm_core, c2_lead, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review, plus three block decks that sign-off does not run (`tune_bank.sp`, `gm_cell_sweep.sp`, `lag_budget.sp`), which load the typical models themselves and run under plain ngspice with the kit's OSDI start-up file, and the decoder's two Icarus testbenches |
| model/ | the error budget in Python and its tests |
| layout/ | the klayout.db drawing script of gm_core and the drawing checks of gm_cell and tune_bank |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the layout guide |
| tests/ | tests of the project's own measurements and scripts, with their cases |
