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
                  C2 10 pF (ten 1 pF units of filter_caps), bottom plate to vss through the C2 lead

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

The notch sits at sqrt(A (C1 + Cp3)/C1) f0, so the capacitance on n3 would put it high. A fractional load corrects A as a ratio of identical units. The inn side of every gm_cell is 20 identical fingers, one on inn and 19 on the cell's inq pin, which every cell ties to inn except the two fractional-load cells (xvfrac and xvfrac2). These tie inq to vcm, so each adds a twentieth of a cell to the load, at the code current, and A is 2/2.1 of its nominal value in every gain and at every corner (0.949 at A = 1 in the gm_core rows).

The VGA cells, the fractional load and OTA3 are gm_cell_ratio, a gm_cell whose output mirror has 16 times the area (141 um2). A and gm3/gm1 are ratios of these cells, and at code 0 each of them runs about 190 nA in weak inversion, where the mirror's Vt mismatch gives the largest current error. Their lags cancel in A, and OTA3 is off in band-stop, so the larger mirror costs no notch depth. OTA1 and OTA2 keep the 8.8 um2 mirror, because OTA1's lag acts on n3 as a negative capacitance and would move the notch. Every cell has tails of 100 um2. OTA3 carries a fraction of its own (xota3f, one finger of 20 on n1), which adds a twentieth of a cell to gm3 and raises the all-pass gain at f0 by about 0.2 dB.

The notch depth rests on the net excess phase at f0 of OTA1, OTA2 and the VGA. C2's bottom plate returns to vss through c2_lead, an nmos in triode at Vds = 0 in series with rppd. The triode device is biased from a diode-connected replica of the gm_cell input device that carries a copy of the code current, so the lead w C2 R follows the 1/gm part of a cell's 1/Gm, and the rppd follows the degeneration part. No lead is placed inside the cells. The block deck `benches/lag_budget.sp` prints each lag and the lead at codes 0, 8 and 15 at typical:

| Code | f0 | One cell | VGA | C2 lead | Net |
|---|---|---|---|---|---|
| 0 | 207.8 kHz | -29.3 mrad | -60.5 mrad | +121.6 mrad | +2.6 mrad |
| 8 | 457.6 kHz | -30.4 mrad | -64.2 mrad | +116.7 mrad | -8.4 mrad |
| 15 | 880.4 kHz | -13.6 mrad | -74.1 mrad | +101.4 mrad | +0.1 mrad |

These figures come from the schematic cells with the wiring of the drawn core as wire loads (plain ngspice of the deck, typical). The lead is set by 44 triode units and 18 um of rppd, chosen on the extracted core, where it gives the widest notch over codes 8 and 15 at every corner and both temperature ends.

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

`make flow` (the sign-off bench `flow`) runs the kit's stock OpenROAD flow on the decoder (`scripts/decoder_flow.sh`, with `flow/config.mk` and `flow/constraint.sdc`), then times the routed netlist with OpenSTA at the slow and the fast corner with a 5% derate (`flow/timing.tcl`). The decoder is combinational, so the constraint times its paths against a virtual clock of 20 ns with 4 ns of input and output delay. The bench prints the routing violations and the worst setup and hold slack (rows `flow_violations`, `flow_setup_slack`, `flow_hold_slack`).

## Verilog-A model

`model/doorway_biquad.va` is the biquad's nodal equations in continuous time: n1 to n4 with C1, C2 and Cp3, gm1 to gm3 and the keeper as voltage-controlled currents, the VGA's ratio A, the node conductances, each transconductor's excess phase as a pole (a negative time constant is a lead), and the buffer as a follower with its own pole. It uses no cross, timer, transition, idtmod or absdelay. `make model` compiles it with OpenVAF.

The sign-off bench `model` (`model/model_bench.py`) takes its parameters from block benches at the same corner: it simulates gm_core, with the decoder setting each mode, and the C2 lead and the buffer as admittance matrices through the sign-off's netlists, and reads gm and lag of each transconductor at each code, A at each VGA setting, Cp3 and the node conductances. It runs filter_caps in a four-port deck of its own and reads C1, C2 and each node's capacitance to ground from it, so a change of the capacitors moves the model's f0 with the transistors'. It writes one model card for each code, runs the model at all 16 codes, and prints the largest difference of the model's f0 from the transistors' f0 (row `model_f0`).

`make model-records` runs the long records on the model at typ at -40, 27 and 85 C and at slow_cold and fast_hot (about 35 CPU-minutes): the response of every mode at every code, f0 at every code for the model and the transistors, and the band-stop rejection of a fixed pilot between two adjacent codes. Their results are in `doc/records/`, and the datasheet quotes them.

## Datasheet

`doc/datasheet.rst` is the user guide: block diagram, ports, modes and transfer functions, every row with its minimum, typical and maximum, the passband of each mode, f0 against code and temperature, the notch against mismatch, a pilot between two codes, the input range of each mode, the model and the decoder. Its table of rows is generated by `scripts/datasheet_table.py` from a sign-off run, and its plots by `scripts/datasheet_plots.py` from the CSV records in `doc/records/`, each of which names the command, the commit and the netlist that made it.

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

gm_core is drawn by `layout/gm_core.py` from the kit's PCells: two rows of cells in common centroid from one pattern string, with dummy cells at the row ends, the filter nodes on Metal4 in a shared channel, and the tune_bank as a unit array beside them. It measures 863.1 by 678.9 um (585,997 um2) and carries 203, 104, 208 and 217 fF of wiring on n1 to n4 (Magic's extraction of `make pex`, every capacitor on the node). C1, C2 (filter_caps), c2_lead, the buffer and the decoder are not drawn, and are simulated from their schematics. The layout guide (`doc/layout.md`) describes the drawing. The schematic of gm_core carries the drawn wiring as wire loads, for block decks and for runs without the layout.

![gm_core layout](doc/gm_core.png)

## Results

The main configuration, `signoff/doorway_biquad.toml`, holds every locked row and the project's own rows. It simulates gm_core from its extracted layout (Magic's capacitance extraction with the fingers merged, `make pex`), and filter_caps, c2_lead, the buffer and the decoder from their schematics, which carry junction areas. The figures below are from `.ci/run` on a clean clone of commit 6282009 with an empty HOME, which took 18.3 minutes on 8 cores and ended with 150 tests passed. The main configuration ended SIGNOFF PASS with all 37 rows met, in 1,056 s of wall time and 6,888 s of CPU, and the drawing's configuration in 1,016 s and 655 s, so the two sign-off runs, side by side, used 126 CPU-minutes. An earlier run of commit 1f67667 gave the same figures for every row. "Worst" is the worst value over the corners typ, slow_cold and fast_hot, and over -40 and 85 C, codes and mismatch samples where the row asks for them. The rows of the buffer, the VGA load loop and one gm_cell come from block benches that instance schematic cells with the drawn wiring as wire loads.

| Row | Limit | Worst, extracted gm_core (CI) | Status |
|---|---|---|---|
| f0_code_low | at most 300 kHz | 286.09 kHz (fast_hot temp=-40) | met |
| f0_code_high | at least 600 kHz | 721.39 kHz (slow_cold temp=85) | met |
| notch_depth | at least 30 dB | 43.303 dB (fast_hot temp=85) | met |
| notch_depth_stretch | at least 40 dB | 43.303 dB (fast_hot) | stretch, met |
| notch_position | at least -4, at most 4 % | 3.2408 % (slow_cold code=0, 3sigma of 30 samples) | met |
| allpass_gain | at least -1, at most 1 dB | -0.63706 dB (fast_hot code=8 temp=85) | met |
| allpass_gain_mismatch | at least -1, at most 1 dB | -0.87257 dB (typ code=0, 3sigma of 30 samples) | met |
| direct_offset | at least -15, at most 15 mV | 10.929 mV (fast_hot code=15, 3sigma of 30 samples) | met |
| hd3_40mvpp | at most -40 dBc | -56.116 dBc (fast_hot) | met |
| hd3_100mvpp | at most -40 dBc | -53.677 dBc (fast_hot) | stretch, met |
| buffer_phase_margin | at least 55 deg | 62.972 deg (fast_hot temp=-40) (block bench on schematic cells) | met |
| vga_phase_margin | at least 55 deg | 72.506 deg (slow_cold temp=-40) (block bench on schematic cells) | met |
| startup | at most 100 us | 3.9214 us (slow_cold temp=-40) | met |
| power | at most 500 uW | 347.57 uW (typ) | met |
| function_typ | at least 30 dB | 49.114 dB (typ) | met |
| function | at least 30 dB | 42.359 dB (fast_hot) | met |
| model_f0 | at most 3 % | 0.5948 %, slow_cold (model against extracted gm_core, all 16 codes) | met |
| logic_bench | at most 0 | 0 (RTL and mapped netlist, no corner) | met |
| logic_reset | at most 0 | 0 (RTL and mapped netlist, no corner) | met |
| flow_violations | at most 0 | 0 (routed decoder) | met |
| flow_setup_slack | at least 0 ns | 10.824 ns (routed decoder, slow corner, 5% derate) | met |
| flow_hold_slack | at least 0 ns | 0.2528 ns (routed decoder, fast corner, 5% derate) | met |
| notch_depth_code_ends (project row) | at least 30 dB | 31.687 dB (slow_cold code=15 temp=85) | met |
| notch_position_code_ends (project row) | at least -4, at most 4 % | 2.6146 % (fast_hot code=15 temp=-40) | met |
| gm_cell_gm_over_go (project row) | at least 100 | 570.46 (slow_cold temp=85) (block bench on schematic cells) | met |
| gm_cell_excess_phase (project row) | at least -0.5, at most 0.5 deg | -1.8866 deg (fast_hot) (block bench on schematic cells) | stretch, missed |
| code_steps_largest (project row) | at most 15 % | 14.031 % (typ) | stretch, met |
| code_steps_smallest (project row) | at least 5 % | 5.2608 % (typ) | stretch, met |
| direct_gain_flat (project row) | at least -1 dB | -0.13557 dB (slow_cold) | met |
| direct_gain_peak (project row) | at least -1, at most 0.5 dB | -0.053227 dB (fast_hot) | met |
| direct_step (project row) | at least 0.8 | 0.99112 (slow_cold) | met |
| hpz_zero_position (project row) | at least -4, at most 4 % | 0.40017 % (typ) | met |
| hpz_zero_depth (project row) | at least 30 dB | 52.537 dB (slow_cold) | met |
| hpzp_zero_position (project row) | at least -4, at most 4 % | 2.1999 % (fast_hot) | met |
| hpzp_zero_depth (project row) | at least 30 dB | 31.251 dB (fast_hot) | met |
| hp1_shape_low (project row) | at least -1, at most 1 dB | -0.71223 dB (fast_hot) | met |
| hp1_shape_f0 (project row) | at least -1, at most 1 dB | 0.38515 dB (fast_hot) | met |
| passband_hp1 (project row) | at least -1 dB | -0.59452 dB (slow_cold) | met |
| passband_hp2 (project row) | at least -1 dB | -0.50627 dB (slow_cold) | met |
| passband_hpz (project row) | at least -1 dB | -0.53839 dB (slow_cold) | met |
| passband_hpzp (project row) | at least -1 dB | -0.63095 dB (slow_cold) | met |
| direct_leave (project row) | at most 20 us | 4.9144 us (slow_cold code=0 temp=85) | met |

`signoff/gm_core.toml` signs off the drawing itself on Magic's own extraction (SIGNOFF PASS in the same CI run, zero DRC errors, an LVS match and 544,168 um2):

| Row | Limit | Worst, extracted layout (CI) | Status |
|---|---|---|---|
| ota1_gm_code8 | 15 to 30 uS | 28.03 uS (slow_cold) | met |
| vga_gain_half | 0.45 to 0.55 | 0.4866 (slow_cold) | met |
| vga_gain_one | 0.9 to 1.1 | 0.9726 (slow_cold) | met |

The VGA gains read 2/2.05 of their nominal values, which is the fractional load at work.

The mismatch rows are met at code 0. The tails of every cell have four times their area, the fold-cascode bias (xpct) is 1/12 so that the fold sources stay in saturation in weak inversion, and the VGA cells, the fractional load and OTA3 are gm_cell_ratio with a 141 um2 mirror. In the CI run the notch position has a sigma of 1.0% at code 0 and slow_cold (3 sigma edge +3.24%), 0.83% at typ and 0.72% at fast_hot, and 0.6% or less at code 8. The all-pass gain has a sigma of 0.15 dB at code 0 and 0.11 dB at code 8 at typical (edge -0.87 dB), and its nominal figure lies between -0.64 and +0.39 dB over codes 0, 8 and 15, the corners and both temperature ends. `make code15-mismatch` runs the same rows at code 15, and the design notes give its figures. The code table was generated again for the resized cells: code 0 is word 6 (207.8 kHz at typical on the schematic), code 8 word 19 (457.6 kHz) and code 15 word 117 (880.4 kHz), with steps of 5.3 to 14.0% (bench `codes`, extracted core). The excess phase of one gm_cell misses its stretch row by design, because the cell carries no lead of its own and its lag is taken by the C2 lead.

The model's figure (`model_f0`) compares the Verilog-A model with the transistors on the extracted gm_core, with C1 and C2 read from filter_caps; the logic rows come from Icarus on the RTL and the mapped netlist, and the flow rows from the routed decoder. Four planted faults were caught: a buffer zero resistor drawn at a tenth of its length (`buffer_zero_resistor`, caught by `buffer_phase_margin`), HPZ and HPZ+ swapped in the decoder (`decoder_slip`, caught by `logic_bench`), C2 built from half of its units (`c2_half_units`, caught by `f0_code_low`), and a bank copy leg drawn on the wrong drain in the layout (`vga_copy_slip` in `signoff/gm_core.toml`, caught by `vga_gain_one`). `signoff/pending` holds one item, a crossing outside the sign-off corners: with slow devices and fast passives at 85 C, the notch at code 15 is 28.0 dB against the 30 dB of the project row `notch_depth_code_ends` (`make crossings`, see the design notes). The datasheet (`doc/datasheet.rst`) gives every row with its minimum, typical and maximum, and the records made outside CI.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with `read_slang`, Icarus Verilog 13, OpenVAF, OpenROAD with OpenSTA and the OpenROAD flow scripts under `FLOW_HOME`, KLayout, Magic and Netgen, Python 3.11, and the sign-off command `signoff`, which the project needs and does not ship. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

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
| `make code-table` | regenerates the code table from a typical-corner sweep (about 46 CPU-minutes) |
| `make code15-mismatch` | runs the notch position and the all-pass with 30 mismatch samples at code 15, which the sign-off leaves out (about 25 CPU-minutes) |
| `make logic` | runs the decoder's testbench and reset test in Icarus, on the RTL and on the mapped netlist |
| `make flow` | places and routes the decoder with the stock OpenROAD flow and times it at the slow and fast corners |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make model-records` | runs the long records on the model into `doc/records/` (about 35 CPU-minutes) |
| `make input-range` | runs the input range of every mode at four swings at typ and slow_cold into `doc/records/input_range.csv` and the datasheet's table (about 30 CPU-minutes) |
| `make responses` | runs the response of every mode at code 8 into `doc/records/responses_typ.csv` |
| `make notch-record SIGNOFF_SPEC=... RUN="..."` | reads the notch position of every Monte Carlo sample of a sign-off run into `doc/records/` |
| `make datasheet-plots` | draws the datasheet's plots from `doc/records/` |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, gm_cell_ratio, keeper, hold, tune_bank, gm_core, filter_caps, c2_lead, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review, plus four block decks that sign-off does not run (`tune_bank.sp`, `gm_cell_sweep.sp`, `lag_budget.sp`, and `headroom.sp`, which prints the saturation margin of every device of both cell types at the code-15 current at slow_cold), which load their models themselves and run under plain ngspice with the kit's OSDI start-up file, two record decks that `make input-range` and `make responses` run through `scripts/records.toml` (`input_range.sp`, `responses.sp`), and the decoder's two Icarus testbenches |
| model/ | the error budget in Python and its tests, the Verilog-A model, its bench and its long records |
| flow/ | the decoder's flow configuration, constraint and timing script |
| scripts/ | the project's scripts: decoder netlist, finger merge, layout images, logic and flow benches, records and the datasheet's table and plots |
| layout/ | the klayout.db drawing script of gm_core and the drawing checks of gm_cell and tune_bank |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the records in `doc/records/`, the design review table, design notes and the layout guide |
| tests/ | tests of the project's own measurements and scripts, with their cases |
