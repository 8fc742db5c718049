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

RESULTS_TABLE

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

Other targets: `make signoff` runs the whole sign-off (about CI_MINUTES minutes on 8 cores), `make sim BENCH=notch CORNER=slow_cold` runs one bench at one corner, `make budget` prints the error budget, and `make code-table` regenerates the code table from a typical-corner sweep.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file: gm_cell, tune_bank, gm_core, biquad, buffer, doorway_biquad |
| rtl/ | mode_decoder.sv, the generated code table and its generator |
| benches/ | ngspice decks, one for each row of the specification and the design review |
| model/ | the error budget in Python and its tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the project's own measurements and scripts, with their cases |
