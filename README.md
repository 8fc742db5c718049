# doorway-biquad

doorway-biquad is a reconfigurable second-order gm-C filter for IHP SG13G2. Three matched OTAs and a unit-ratio VGA drive two cap_cmim capacitors, C1 of 5 pF from the input to the filter node and C2 of 10 pF to ground. From one input pin to one output pin it gives band-stop, all-pass, second-order high-pass, high-pass with a shifted zero, first-order high-pass or direct transfer, chosen by static mode pins, with f0 set by a 4-bit code. No switch sits in the signal path: a function is chosen only by turning transconductors off or by setting the VGA gain to 1, 0.5 or 2. The headline figure is a band-stop notch of at least 30 dB at a Butterworth pole near 450 kHz, for removing a pilot tone from the low-speed monitor channel of an optical-link transceiver.

The topology follows "Reconnection-less electronically reconfigurable filter based on OTAs and a VGA" (Elektronika ir Elektrotechnika, 2019), Section II. Every block is hand-written SPICE on sg13_lv devices, for a 1.08 to 1.32 V supply and -40 to 85 C.

## Block diagram

```
              +------------------- C1 5 pF -------------------+
              |                                               |
 vin --+-- n1 +--[VGA: 2 cells in, 1/1/2 + frac load]-- n4    |
       |      |                                         |     |
       |      +--[keeper gk (v1 - v3), DT only]-----+   |     |
       |                                            v   v     |
       +--[OTA3 gm3 (vcm - v1)]-------------------> n3 <------+---[buffer]--- vout (2 pF)
                                                   ^ |
                    n2 --[OTA1 gm1 (v2 - v3)]------+ |
                    ^                                |
                    +--[OTA2 gm2 (v4 - v3)]<--- n4, n3
                    |
                  C2 10 pF (two 5 pF devices) to vss

 en, mode[2:0], code[3:0] --[mode_decoder, sg13g2 cells]--> cell enables, VGA segments, 7-bit bank word
 iref 2 uA --[tune_bank]--> code current to the OTA cells, fixed currents to VGA, keeper and buffer
```

K(s) = (s^2 C1 C2 - s C2 gm3 + A gm1 gm2) / (s^2 C1 C2 + s C2 gm1 + gm1 gm2), with gm1 = gm2 and C2 = 2 C1, so Q = 0.707 at every code.

## Modes

| mode[2:0] | Function | OTA1 | OTA2 | OTA3 | Keeper | A |
|---|---|---|---|---|---|---|
| 000 | direct transfer (DT) | off | off | off | on | input cells off |
| 001 | first-order high-pass (HP1) | on | keeper | off | off | 0 |
| 010 | second-order high-pass (HP2) | on | on | off | off | 0 |
| 011 | band-stop (BS) | on | on | off | off | C1/(C1 + Cp3), about 1 |
| 100 | high-pass, zero below f0 (HPZ) | on | on | off | off | 0.5 |
| 101 | high-pass, zero above f0 (HPZ+) | on | on | off | off | 2 |
| 110 | all-pass (AP) | on | on | on | off | C1/(C1 + Cp3), about 1 |
| 111 | reserved, decoded as DT | | | | | |

With en low every block is off and every decoder output is 0. In direct transfer a dedicated keeper cell drives gk (v1 - v3) into n3, so v3 follows v1 at every frequency. n2 then has no driver and floats between the rails until another mode is selected.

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

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no layout yet), made by `signoff run signoff/doorway_biquad.toml` as CI runs it. "Worst" is the worst value over the corners typ, slow_cold and fast_hot, and over -40 and 85 C where the row asks for both temperatures.

| Row | Limit | Worst | Where | Other values | Status |
|---|---|---|---|---|---|
| f0 at code 0 | at most 300 kHz | 271.5 kHz | fast_hot, -40 C | 239.0 kHz typical at -40 C, 148.4 kHz at slow_cold and 85 C | met |
| f0 at code 15 | at least 600 kHz | 651.6 kHz | slow_cold, 85 C | 763.4 kHz typical at 85 C, 1187 kHz at fast_hot and -40 C | met |
| notch depth, code 8 | at least 30 dB | 28.3 dB | fast_hot, 85 C | 48.9 dB typical at 27 C, 31.6 dB typical at 85 C | pending |
| notch position, 3 sigma of 30 samples | within 4% | +3.7% | fast_hot | -2.4 to +2.6% typical | met |
| all-pass gain at f0 | within 1 dB | 0.70 dB | fast_hot, 85 C | -0.10 to 0.70 dB | met |
| all-pass gain, 3 sigma of 30 samples | within 1 dB | 0.79 dB | typical | -0.33 to 0.79 dB | met |
| direct-transfer offset, 3 sigma, codes 0 and 15 | within 15 mV | -16.7 mV | fast_hot, code 0 | -13.5 to +9.5 mV typical | pending |
| HD3, HP2, 40 mVpp at 4 f0 | below -40 dBc | -68.3 dBc | slow_cold | -74.9 dBc typical | met |
| HD3, HP2, 100 mVpp at 4 f0 (stretch) | below -40 dBc | -49.7 dBc | slow_cold | -53.4 dBc typical | met |
| buffer phase margin, 2 pF | at least 55 deg | 74.4 deg | fast_hot, 85 C | 84.0 deg at slow_cold and -40 C | met |
| VGA load-loop phase margin, A = 2, 1 and 0.5 | at least 55 deg | 58.3 deg | slow_cold, -40 C, A = 0.5 | 74 to 94 deg at A = 1 and 2 | met |
| start-up after the supply ramp | at most 100 us | 2.3 us | slow_cold, -40 C | 1.0 us typical | met |
| power, code 15, every block on | at most 500 uW | 224.3 uW | typical | | met |
| whole-circuit pilot rejection, typical | at least 30 dB | 44.3 dB | typical | pilot at 449.6 kHz | met |
| whole-circuit pilot rejection | at least 30 dB | 28.3 dB | fast_hot | 30.8 dB at slow_cold | pending |
| gm/go of one gm_cell (project row) | at least 100 | 509 | slow_cold, 85 C | 639 typical | met |
| direct-transfer gain, 1 kHz to 10 f0 (project rows) | -1 to +0.5 dB | -2.37 dB | fast_hot | -1.18 to -0.02 dB typical | pending (lower end) |
| direct-transfer 10 mV step, least output over the step (project row) | at least 0.8 | 0.86 | fast_hot | 0.95 typical | met |

The f0 code table, generated at typical from a sweep of the bank word, puts code 0 at 197.8 kHz, code 8 at 451.8 kHz and code 15 at 879.4 kHz on the schematic. The sweep bench `codes` reads code 8 at 451.9 kHz and steps between adjacent codes from 8.5% to 14.3%. A gm_cell at the code-8 bias (1 uA) gives 10.3 uS, gm/go of 639 and -0.20 degrees of excess phase at 450 kHz at typical, and -0.67 to +0.43 degrees over the corners (bench `gm_cell`). In direct transfer the keeper corner, where v(n3)/v(n1) has its largest phase error, is at 178.6 kHz with 2.3 degrees at typical, and at 159.2 kHz with 6.5 degrees at fast_hot (bench `dt`).

The model, the decoder's bench and flow, the drawn core and the datasheet are not built yet. Their rows stand in `signoff/pending`, which CI prints.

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

Other targets: `make layout` draws the tune_bank, one gm_cell and the gm_core floorplan into `build/layout/`, `make layout-signoff` signs off the drawn tune_bank as the Layout guide describes, `make signoff` runs the whole sign-off (about 25 minutes on 8 cores), `make sim BENCH=notch CORNER=slow_cold` runs one bench at one corner, `make budget` prints the error budget, and `make code-table` regenerates the code table from a typical-corner sweep.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, tune_bank, gm_core, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review, plus two block decks that sign-off does not run (`tune_bank.sp`, `gm_cell_sweep.sp`), which load the typical models themselves and run under plain ngspice with the kit's OSDI start-up file |
| model/ | the error budget in Python and its tests |
| layout/ | the klayout.db drawing script of gm_core and the gm_cell drawing check |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the layout guide |
| tests/ | tests of the project's own measurements and scripts, with their cases |
