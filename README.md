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

RESULTS_SECTION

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
