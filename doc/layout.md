# Layout

The gm_core layout is drawn by one klayout.db script, `layout/gm_core.py`, from the PCells of the kit's SG13_dev library. The tune_bank is drawn completely and signed off on its own configuration. One gm_cell is drawn from the current schematic, and a floorplan places fourteen of them beside the bank without wiring between the cells.

![tune_bank layout](tune_bank.png)

## Building

You build every GDS from source into `build/layout/` with:

```
make layout
```

The script writes `tune_bank.gds`, `gm_cell.gds` and `gm_core_floorplan.gds`. GDS files are never committed. The script runs with a `TMPDIR` of its own under `build/layout/tmp`, because the PCell library writes temporary copies under `TMPDIR` by module name and two drawing runs in one folder would collide.

Other targets:

| Target | Result |
|---|---|
| `make layout-signoff` | `signoff run signoff/tune_bank.toml`, with DRC, LVS, extraction and the bench on the extracted netlist |
| `make layout-image` | `doc/tune_bank.png`, drawn with KLayout's LayoutView |

After a change to the script, rebuild and run `signoff extract signoff/tune_bank.toml tune_bank`, which takes seconds. The gm_cell drawing is checked by hand with `signoff run layout/gm_cell.toml --only drc,lvs`. That configuration is kept out of `signoff/` until the gm_cell sizes settle.

## How a block is drawn

A block is a stack of rows. Every row holds devices of one kind (nmos, pmos or passives) side by side, with a tap at each end. A further tap is placed before any device that would end more than 36 um past the previous tap, which keeps every Activ within the 20 um of rule LU.b. A pmos row sits in one n-well that covers its devices and its ntap1 taps.

Each MOS gets a poly strap across its fingers, 0.14 um above Activ, with a contact and a Metal1 pad on its left. Gates and drains leave the row upwards on Metal1 and sources leave it downwards. Above and below every row lies a channel of Metal2 tracks, one track for each net in it. A net that uses more than one channel is joined by a vertical Metal3 spine, placed in the free column nearest the middle of its pins so that its tracks stay short. Spines keep clear of the Metal3 pads in the MIM via stacks.

| Item | Value |
|---|---|
| Metal2 track and Metal3 spine width | 0.30 um |
| Track pitch | 0.60 um |
| Spine pitch | 0.70 um |
| Metal1 stub width | 0.16 um, with a 0.30 um pad at each Via1 |
| Gap between devices | 1.0 um |
| Run of a row before a new tap | 36 um |
| Taps | ptap1 and ntap1, 1 um by 1 um |

Ports are labelled on their lowest Metal2 track (datatype 25) in the top cell.

A unit array is drawn from a pattern string, one letter for each unit and D for a dummy with every terminal on the supply. A table maps each letter to the unit's drain, or to its drain, gate and source. The rows of an array are drawn in pairs, with the upper row mirrored onto the channel of the lower one and moved half a unit along, so that both rows share one set of tracks. A tap inside an array row takes a whole unit slot, which keeps the pins of the two rows interleaved, and the taps sit at places mirrored about the middle of the row, so that every leg keeps the centroid of its pattern.

Every other device is one line of a table: name, width, length, fingers, drain, gate and source. A resistor or MIM line gives width, length, `rppd` or `cmim`, and its two nets, with the MIM's top plate first. Both MIM plates are brought down to Metal1 through via stacks.

## tune_bank

The 235 sink units (0.5/4 nmos) form one array of ten rows, point-symmetric about its center, so that the reference, every code leg, the fixed and the follower legs share one centroid. The bit 0 unit sits next to the center and its mirror place holds a dummy. Each row ends in a dummy.

| Letter | Net | Units |
|---|---|---|
| R | nref | 64 |
| 6 to 0 | nsink6 to nsink0 | 64, 32, 16, 8, 4, 2, 1 |
| X | nfixed | 32 |
| F | nmirror | 8 |
| C | nfcas | 4 |
| D | vss | 25 |

The 176 fixed-current source units (2/4 pmos) form an array of eight rows with the same symmetry. The six VGA legs have 24 units each, ibuf 16, the fixed reference 8, ik 4, ivf 2, and the two keeper legs one each, placed on mirrored places. The code-current copies are drawn as 10/4 fingers in one row, `DABCEFGRRGFECBAD`, with the reference in the middle. Switches, cascodes and the enable gates follow in rows of their own.

## Results

These results are from `signoff run signoff/tune_bank.toml` on the drawn tune_bank, where the bench is simulated on the extracted netlist (Magic, capacitance only).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (antenna and density rules not run) |
| LVS against `spice/tune_bank.spice` | match |
| Area | 60,786 um2 |
| Extracted wiring capacitance | 4,079 fF in total |

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| i1a code current at word 64, extracted | 1.9 to 2.1 uA | 2.011 uA | 1.999 uA | 2.024 uA |
| same, schematic | | 2.011 uA | 1.999 uA | 2.024 uA |

The block testbench `benches/tune_bank.sp` was also run at typical under plain ngspice, once on the schematic and once with the extracted netlist in its place.

| Figure at typical | Schematic | Extracted |
|---|---|---|
| i1a code current, word 16 | 0.5031 uA | 0.5031 uA |
| i1a code current, word 64 | 2.0111 uA | 2.0111 uA |
| i1a code current, word 127 | 3.9830 uA | 3.9831 uA |
| spread of the six code copies | 2.6e-5 % | 2.4e-5 % |
| keeper current | 502.9 nA | 503.0 nA |
| VGA current (iv0) | 3.0156 uA | 3.0157 uA |
| buffer current | 2.0105 uA | 2.0106 uA |
| bank supply current, word 127 | 7.628 uA | 7.628 uA |
| supply current while disabled | 0.857 nA | 0.745 nA |

The disabled current differs most likely through the drawn junction areas, which differ from the estimates in the schematic.

## gm_cell

The gm_cell is drawn from the current `spice/gm_cell.spice`. The tail mirror is a unit array of 0.5/10 nmos (five units each for the diode and both tails, one each for the two bias sinks), and the input pair is one row of 6/1.5 fingers, `DACBEEBCAD`, so that in1, in2 and both dump halves share a centroid. The MIM and the rppd share the top row.

The drawing passed DRC and LVS with `signoff run layout/gm_cell.toml --only drc,lvs` (area 18,312 um2). The testbench `gm_cell` was run with `signoff sim layout/gm_cell.toml gm_cell` on the extracted netlist and with `--schematic`, at the code-8 bias of 1 uA.

| Corner | gm, schematic | gm, extracted | gm/go, schematic | gm/go, extracted | Excess phase at 450 kHz, schematic | Excess phase, extracted |
|---|---|---|---|---|---|---|
| typ | 10.26 uS | 10.18 uS | 640 | 633 | -0.20 deg | -0.43 deg |
| slow_cold | 11.82 uS | 11.72 uS | 678 | 669 | +0.43 deg | +0.24 deg |
| fast_hot | 9.26 uS | 9.19 uS | 627 | 621 | -0.67 deg | -0.93 deg |

Note that the drawn cell lags 0.19 to 0.26 degrees more than its schematic. The extracted netlist was also run in plain ngspice at typical with the wiring capacitors of one group of nodes left out at a time.

| Wiring left out | Excess phase at typical |
|---|---|
| none | -0.43 deg |
| on f1 and f2 | -0.21 deg |
| on o1, m1 and m2 | -0.27 deg |
| on a1 and a2 | -0.43 deg |
| on s1 and s2 | -0.46 deg |
| all | -0.09 deg |

The fold nodes are the main cause. They carry 20 fF (f1) and 17 fF (f2) of wiring, of which about 5 fF couples f1 to inp and 4 fF couples f2 to inn. The lead capacitor should be retuned against the extracted cell before the cell is used in the drawn core.

## Open items

- The cells of the floorplan are not wired to each other or to the bank, and the floorplan has no dummy cells at its ends. It is not checked.
- The rows of a block are stacked without packing, so the middle rows of tune_bank leave empty space on their right.
- Mismatch was not simulated on the extracted bank.
