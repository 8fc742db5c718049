# doorway-biquad

doorway-biquad is a reconfigurable second-order gm-C filter IP for IHP SG13G2, delivered as one drawn cell of 1170.6 by 835.3 um. Three matched OTAs and a unit-ratio VGA drive two cap_cmim capacitors, C1 of 5 pF from the input to the filter node and C2 of 10 pF to ground. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a shifted zero, first-order high-pass or direct transfer, chosen by static mode pins, with f0 set by a 4-bit code from about 200 to 880 kHz. No switch sits in the signal path. The headline figure is a band-stop notch of at least 30 dB at a Butterworth pole near 450 kHz, for removing a pilot tone from the low-speed monitor channel of an optical-link transceiver.

The topology follows "Reconnection-less electronically reconfigurable filter based on OTAs and a VGA" (Elektronika ir Elektrotechnika, 2019), Section II. Every analog block is hand-written SPICE on sg13_lv devices and is drawn by a klayout.db script of its own, for a 1.08 to 1.32 V supply and -40 to 85 C. The datasheet (`doc/datasheet.rst`) gives the ports, the modes, the compensation of the notch, the decoder, the model and every figure with its minimum, typical and maximum.

## Block diagram

```
              +------------------- C1 5 pF -------------------+
              |                                               |
 vin --+-- n1 +--[VGA: inputs 1/1/2, load 2 + 2/20 cells]- n4 |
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

## Results

The IP is one drawn cell, and every whole-circuit row simulates the extraction of that cell (Magic's capacitance extraction of `make pex`, with the fingers merged and the floating metal dropped). The figures below come from `.ci/run` on a clean clone of commit 62babb7 with an empty HOME, which took 28.3 minutes on 8 cores and ended with 175 tests passed. "Worst" is the worst value over the corners typ, slow_cold and fast_hot, over -40 and 85 C, and over codes and mismatch samples where the row asks for them. Three rows come from block benches that instance a block on its own from its schematic, with gm_core's drawn wiring as wire loads: the buffer's phase margin (the same row on the buffer's own extracted layout is below), the VGA load loop and one gm_cell. The model row compares the Verilog-A model, whose parameters come from the extraction of each block, with the transistors of the whole cell. The logic rows come from Icarus on the RTL and the mapped netlist, and the flow rows from the routed decoder that the whole cell holds.

The main configuration, `signoff/doorway_biquad.toml`, ended SIGNOFF OPEN: every locked row is met, and the one failing project row, the HPZ+ zero depth, stands in `signoff/pending` with three recorded attempts.

| Row | Limit | Worst (CI) | Source | Status |
|---|---|---|---|---|
| f0_code_low | at most 300 kHz | 282.757 kHz (fast_hot temp=-40) | extracted whole cell | met |
| f0_code_high | at least 600 kHz | 714.5915 kHz (slow_cold temp=85) | extracted whole cell | met |
| notch_depth | at least 30 dB | 34.77446 dB (fast_hot temp=85) | extracted whole cell | met |
| notch_depth_stretch | at least 40 dB | 34.77446 dB (fast_hot) | extracted whole cell | stretch, missed |
| notch_position | at least -4 %, at most 4 % | -2.85548 % (slow_cold code=0, 3sigma of 30 samples) | extracted whole cell | met |
| allpass_gain | at least -1 dB, at most 1 dB | -0.5066619 dB (slow_cold code=0 temp=-40) | extracted whole cell | met |
| allpass_gain_mismatch | at least -1 dB, at most 1 dB | -0.7492111 dB (typ code=0, 3sigma of 30 samples) | extracted whole cell | met |
| direct_offset | at least -15 mV, at most 15 mV | -9.444696 mV (slow_cold code=15, 3sigma of 30 samples) | extracted whole cell | met |
| hd3_40mvpp | at most -40 dBc | -73.2421 dBc (slow_cold) | extracted whole cell | met |
| hd3_100mvpp | at most -40 dBc | -59.10911 dBc (slow_cold) | extracted whole cell | stretch, met |
| buffer_phase_margin | at least 55 deg | 64.3877 deg (fast_hot temp=-40) | schematic block bench | met |
| vga_phase_margin | at least 55 deg | 72.0382 deg (slow_cold temp=-40) | schematic block bench | met |
| startup | at most 100 us | 4.1368 us (slow_cold temp=-40) | extracted whole cell | met |
| power | at most 500 uW | 368.2271 uW (typ) | extracted whole cell | met |
| function_typ | at least 30 dB | 46.13196 dB (typ) | extracted whole cell | met |
| function | at least 30 dB | 34.58253 dB (fast_hot) | extracted whole cell | met |
| model_f0 | at most 3 % | 1.004 % (slow_cold) | model against the extracted whole cell | met |
| logic_bench | at most 0 | 0 | RTL and mapped netlist | met |
| logic_reset | at most 0 | 0 | RTL and mapped netlist | met |
| flow_violations | at most 0 | 0 | routed decoder | met |
| flow_setup_slack | at least 0 ns | 10.7988 ns (typ) | routed decoder | met |
| flow_hold_slack | at least 0 ns | 0.1701 ns (typ) | routed decoder | met |
| notch_depth_code_ends (project row) | at least 30 dB | 32.95809 dB (slow_cold code=15 temp=85) | extracted whole cell | met |
| notch_position_code_ends (project row) | at least -4 %, at most 4 % | 1.950522 % (fast_hot code=15 temp=-40) | extracted whole cell | met |
| code_steps_largest (project row) | at most 15 % | 14.02784 % (typ) | extracted whole cell | stretch, met |
| code_steps_smallest (project row) | at least 5 % | 5.253364 % (typ) | extracted whole cell | stretch, met |
| gm_cell_gm_over_go (project row) | at least 100 | 570.4604 (slow_cold temp=85) | schematic block bench | met |
| gm_cell_excess_phase (project row) | at least -0.5 deg, at most 0.5 deg | -1.886551 deg (fast_hot) | schematic block bench | stretch, missed |
| direct_gain_flat (project row) | at least -1 dB | -0.1707129 dB (slow_cold) | extracted whole cell | met |
| direct_gain_peak (project row) | at least -1 dB, at most 0.5 dB | -0.05879529 dB (fast_hot) | extracted whole cell | met |
| direct_step (project row) | at least 0.8 | 0.9907434 (slow_cold) | extracted whole cell | met |
| hpz_zero_position (project row) | at least -4 %, at most 4 % | -0.400015 % (typ) | extracted whole cell | met |
| hpz_zero_depth (project row) | at least 30 dB | 41.4196 dB (slow_cold) | extracted whole cell | met |
| hpzp_zero_position (project row) | at least -4 %, at most 4 % | 1.400006 % (fast_hot) | extracted whole cell | met |
| hpzp_zero_depth (project row) | at least 30 dB | 26.35487 dB (fast_hot) | extracted whole cell | missed, pending (three attempts) |
| hp1_shape_low (project row) | at least -1 dB, at most 1 dB | -0.690872 dB (fast_hot) | extracted whole cell | met |
| hp1_shape_f0 (project row) | at least -1 dB, at most 1 dB | 0.405429 dB (fast_hot) | extracted whole cell | met |
| passband_hp1 (project row) | at least -1 dB | -0.678935 dB (slow_cold) | extracted whole cell | met |
| passband_hp2 (project row) | at least -1 dB | -0.587555 dB (slow_cold) | extracted whole cell | met |
| passband_hpz (project row) | at least -1 dB | -0.626768 dB (slow_cold) | extracted whole cell | met |
| passband_hpzp (project row) | at least -1 dB | -0.740113 dB (slow_cold) | extracted whole cell | met |
| direct_leave (project row) | at most 20 us | 4.9675 us (slow_cold code=0 temp=85) | extracted whole cell | met |

Each drawing has a configuration of its own, which ended SIGNOFF PASS in the same run with zero DRC errors and an LVS match:

| Configuration | Row on the drawing | Limit | Worst, extracted layout (CI) | Planted fault |
|---|---|---|---|---|
| `signoff/doorway_biquad_layout.toml`, the whole cell | bandstop_function | at least 30 dB | 46.13 dB (typ) | none |
| | top_wiring_filter_nodes | at most 40 fF | 14.89 fF (n3; n1 14.53, n2 6.90, n4 0.63) | |
| `signoff/gm_core.toml` | ota1_gm_code8, vga_gain_half, vga_gain_one | 15 to 30 uS, 0.45 to 0.55, 0.9 to 1.1 | 28.03 uS, 0.4747, 0.9488 (slow_cold) | `vga_copy_slip`, caught by vga_gain_one |
| `signoff/filter_caps.toml` | c2_c1_ratio | 1.96 to 2.04 | 2.0000 (every corner) | `c1_unit_in_c2`, caught by c2_c1_ratio (2.75) |
| `signoff/c2_lead.toml` | lead_resistance_code8 | 3.5 to 4.7 kOhm | 3.924 kOhm (slow_cold) | none |
| `signoff/buffer.toml` | buffer_phase_margin, 2 pF | at least 55 deg | 64.27 deg (fast_hot, -40 C) | none |

The main configuration caught its three planted faults: a buffer zero resistor at a tenth of its length (`buffer_zero_resistor`, by buffer_phase_margin), HPZ and HPZ+ swapped in the decoder (`decoder_slip`, by logic_bench), and every capacitor unit drawn and captured at half its area (`caps_half_area`, by f0_code_low).

The sign-off runs used 177 CPU-minutes in that run (main configuration 9,484 s of user and 126 s of system CPU, gm_core 750 s, the whole cell's drawing 208 s, the other three drawings 73 s), against the project's bound of 150. On this host the same benches took 14 to 27% longer from one CI run to the next, and one notch run of the netlist before the drawing replayed in 13.8 s at one time and in 14.4 to 19.6 s ninety minutes later, while the same run on the whole cell, replayed alternately with it, took 13.9 to 14.8 s. The bound is listed as unmet in `signoff/pending`, and the design notes give the measurements.

`signoff/pending` holds three items: the HPZ+ zero depth (26.4 dB at fast_hot against 30 dB, out of reach with the C2 lead alone), the crossing of slow devices with fast passives at code 15 and 85 C (28.6 dB against the 30 dB of the project row `notch_depth_code_ends`, `make crossings`), and the CPU bound. The 40 dB stretch of the notch at code 8 is missed at slow_cold and -40 C and at fast_hot and 85 C (34.8 dB worst).

### Area

| Block | Size | Area |
|---|---|---|
| gm_core | 863.1 by 678.9 um | 585,997 um2 |
| filter_caps | 239.8 by 184.0 um | 44,120 um2 |
| c2_lead | 104.0 by 20.8 um | 2,168 um2 |
| buffer | 53.4 by 113.6 um | 6,070 um2 |
| mode_decoder (routed) | 141.1 by 151.2 um | 21,337 um2 |
| doorway_biquad, the whole cell | 1170.6 by 835.3 um | 977,870 um2 |

The areas are the bounding boxes of the layouts of `make layout`, and for the drawn blocks also the figure `CELL.area_um2` of their configurations in the CI run. The blocks fill two thirds of the whole cell; the rest lies below filter_caps and around the decoder, which sits under the level of gm_core so that its outputs reach the bank on straight wires. The datasheet and the layout guide (`doc/layout.md`) describe the drawing.

![Whole cell](doc/doorway_biquad.png)

`make bandstop` runs the band-stop function at typical on the whole cell and draws its input and output:

![Band-stop waveforms](doc/bandstop.png)

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with `read_slang`, Icarus Verilog 13, OpenVAF, OpenROAD with OpenSTA and the OpenROAD flow scripts under `FLOW_HOME`, KLayout, Magic and Netgen, Python 3.11, and the sign-off command `signoff`, which the project needs and does not ship. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

Set up the Python packages and build the decoder netlist, then run the main job, the band-stop transient of the whole cell at typical with a pilot at the notch and a tone a decade below it. It maps the decoder and runs it through the stock flow, draws every block and the top cell and extracts the whole cell first, because the main configuration simulates the drawn IP, and it draws the input and output waveforms into `doc/bandstop.png`.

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
| `make layout` | draws gm_core, filter_caps, c2_lead, the buffer and the whole cell, with the decoder's routed layout from `make flow`, into `build/layout/`, and writes the netlists that the layouts are matched against |
| `make layout-signoff` | runs the configuration of every drawing: gm_core, filter_caps, c2_lead, buffer and the whole cell (DRC, LVS, extraction, its row and its planted fault) |
| `make signoff` | runs the sign-off of the main configuration |
| `make sim BENCH=notch CORNER=slow_cold` | runs one bench at one corner |
| `make pex` | extracts every drawn block and the whole cell with Magic (`signoff extract`), merges the fingers and drops the floating metal into `build/spice/pex/`; the main configuration simulates `doorway_biquad.spice` and the model bench the blocks |
| `make magic-extracted` | runs every bench of the main configuration on Magic's own netlist of the whole cell instead, as a check of the merge (not run on the whole cell; one notch run there took 3.1 times the CPU) |
| `make crossings` | runs each block's shortest bench at the crossings of process, supply, temperature and passives |
| `make budget` | prints the error budget |
| `make code-table` | regenerates the code table from a typical-corner sweep (about 46 CPU-minutes) |
| `make code15-mismatch` | runs the notch position and the all-pass with 30 mismatch samples at code 15, which the sign-off leaves out (about 25 CPU-minutes) |
| `make logic` | runs the decoder's testbench and reset test in Icarus, on the RTL and on the mapped netlist |
| `make flow` | places and routes the decoder with the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners; the top cell places this layout |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make model-records` | runs the long records on the model into `doc/records/` (about 35 CPU-minutes) |
| `make input-range` | runs the input range of every mode at four swings at typ and slow_cold into `doc/records/input_range.csv` and the datasheet's table (about 30 CPU-minutes) |
| `make responses` | runs the response of every mode at code 8 into `doc/records/responses_typ.csv` |
| `make notch-record SIGNOFF_SPEC=... RUN="..."` | reads the notch position of every Monte Carlo sample of a sign-off run into `doc/records/` |
| `make datasheet-plots` | draws the datasheet's plots from `doc/records/` |
| `make layout-image` | draws `doc/doorway_biquad.png`, `doc/gm_core.png` and `doc/tune_bank.png` from the layouts |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, gm_cell_ratio, keeper, hold, tune_bank, gm_core, filter_caps, c2_lead, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review, plus four block decks that sign-off does not run (`tune_bank.sp`, `gm_cell_sweep.sp`, `lag_budget.sp`, and `headroom.sp`, which prints the saturation margin of every device of both cell types at the code-15 current at slow_cold), which load their models themselves and run under plain ngspice with the kit's OSDI start-up file, two record decks that `make input-range` and `make responses` run through `scripts/records.toml` (`input_range.sp`, `responses.sp`), and the decoder's two Icarus testbenches |
| model/ | the error budget in Python and its tests, the Verilog-A model, its bench and its long records |
| flow/ | the decoder's flow configuration, pin sides, constraint and timing script |
| scripts/ | the project's scripts: decoder netlists, finger merge, top-level wiring, layout images, logic and flow benches, records and the datasheet's table and plots |
| layout/ | the klayout.db drawing scripts of gm_core, filter_caps, c2_lead, the buffer and the whole cell, and the hand-run drawing checks of gm_cell and tune_bank |
| signoff/ | the main configuration with the locked limits, one configuration for each drawing (gm_core, filter_caps, c2_lead, buffer, and doorway_biquad_layout for the whole cell), and the pending list |
| doc/ | the datasheet and its plots, the records in `doc/records/`, the design review table, design notes and the layout guide |
| tests/ | tests of the project's own measurements and scripts, with their cases |
