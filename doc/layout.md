# Layout

gm_core is drawn by one klayout.db script, `layout/gm_core.py`, from the PCells of the kit's SG13_dev library. Its 14 gm_cell instances stand in two rows, in common centroid with a dummy cell at each end of each row, and the tune_bank stands beside them. Straight Metal2 and Metal3 wires placed by the script join the cells and the bank through a channel between the two rows. The script reads the port lists and the gm_core instances from `spice/gm_core.spice`, `spice/gm_cell.spice` and `spice/tune_bank.spice`, so the wiring follows the schematic without a table of its own.

![gm_core layout](gm_core.png)

## Building

You build every GDS from source into `build/layout/` with:

```
make layout
```

The script writes `tune_bank.gds`, `gm_cell.gds` and `gm_core.gds`, and the target also writes `build/spice/gm_core_lvs.spice`, a copy of gm_core without its four `cparasitic` wire loads. LVS refuses ideal elements, so `signoff/gm_core.toml` compares the drawing with that copy. The wire loads stay in `spice/gm_core.spice` for the filter benches. GDS files are never committed. The script runs with a `TMPDIR` of its own under `build/layout/tmp`, because the PCell library writes temporary copies under `TMPDIR` by module name and two drawing runs in one folder would collide.

Other targets:

| Target | Result |
|---|---|
| `make layout-signoff` | `signoff run` on `signoff/tune_bank.toml` and `signoff/gm_core.toml`, with DRC, LVS, extraction and the bench on the extracted netlist |
| `make layout-image` | `doc/tune_bank.png` and `doc/gm_core.png`, drawn with KLayout's LayoutView |

After a change to the script, rebuild and run `signoff extract signoff/gm_core.toml gm_core`, which takes seconds and reports the match. The gm_cell drawing on its own is checked by hand with `signoff run layout/gm_cell.toml --only drc,lvs`. That configuration is kept out of `signoff/` until the gm_cell sizes settle.

## gm_core

The cell array is one pattern string, one letter a cell and D a dummy cell:

```
DABCGL0KD
DF1LGCBAD
```

| Letter | Instances |
|---|---|
| A | xota1a, xota1b (OTA1) |
| B | xota2a, xota2b (OTA2) |
| C | xota3a, xota3b (OTA3) |
| G | xvgain_a, xvgain_b (VGA input) |
| L | xvload2a, xvload2b (VGA load, segment 2) |
| 0, 1 | xvload0, xvload1 (VGA load, segments 0 and 1) |
| F | xvfrac (VGA fractional load) |
| K | xkeep (direct-transfer keeper) |
| D | dummy gm_cell |

The pattern is point-symmetric, so both halves of every OTA, of the VGA input and of the two-cell load segment share the centroid of the array. The single cells sit on mirrored places (0 against 1, F against K). A dummy cell is drawn from the gm_cell tables with every device terminal on its row's supply (vss for nmos rows and passives, vdd for pmos rows), so LVS drops it as a shorted device.

The lower row is placed upright and the upper row is mirrored, so that the ports of both rows face the channel. Each port of a cell leaves it on a Metal3 spine that runs from its lowest track to the cell's channel edge. These exit spines take even spine columns only, and the upper row is placed one spine pitch (0.7 um) along, so that no exit of the lower row meets one of the upper row. The channel holds one Metal2 track for each net, joined to every exit of that net by a Via2.

The filter nodes n1, n2, n3, n4 and vcm each lie between two static tracks (supplies and enables), with a 1.2 um gap on both sides. This keeps the nodes from coupling to each other or to the bias lines. The bias lines from the bank follow after the static tracks.

The tune_bank leaves its ports to the left on Metal2, each on its lowest track. A column of Metal3 buses between the array and the bank brings every bank output that a cell uses (the 14 cell currents, vdd and vss) to its channel track. The bank is moved up or down in 0.1 um steps until none of these exits lies within the channel, so that the exits and the channel tracks never meet. The bank inputs (iref, bias_en, w0 to w6, ota2_keep) and ibuf end at the bank edge.

| Item | Value |
|---|---|
| Cell pitch | 151.2 um (the cell width with 5 um of spacing, on a 1.4 um grid) |
| Channel height | 29.4 um for 30 tracks |
| Gap beside a filter-node track | 1.2 um |
| Bus pitch | 0.7 um |
| Space on each side of the buses | 3 um |

Every port of gm_core is labelled in the top cell on Metal2 (datatype 25), on its channel track or at its bank exit. The labels of the bank and the cells are removed from gm_core, because in the flattened layout they would name nets inside the block.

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

A unit array is drawn from a pattern string, one letter for each unit and D for a dummy with every terminal on the supply. A table maps each letter to the unit's drain, or to its drain, gate and source. The rows of an array are drawn in pairs, with the upper row mirrored onto the channel of the lower one and moved half a unit along, so that both rows share one set of tracks. A tap inside an array row takes a whole unit slot, which keeps the pins of the two rows interleaved, and the taps sit at places mirrored about the middle of the row, so that every leg keeps the centroid of its pattern.

Every other device is one line of a table: name, width, length, fingers, drain, gate and source. A resistor or MIM line gives width, length, `rppd` or `cmim`, and its two nets, with the MIM's top plate first. Both MIM plates are brought down to Metal1 through via stacks.

A block is a list of steps, each an array or a row of a table, and `CELL_TYPES` maps each cell type of gm_core to its list.

## Adding a cell type or a bank leg

A new cell type (for example gm_frac, keeper or hold) needs:

1. Its `.subckt` in a file of `NETLISTS` in the script. A new file must also be added to the `schematic` list of `signoff/gm_core.toml` and to the prerequisites of the GDS in the Makefile.
2. Its device tables and a list of steps, entered in `CELL_TYPES` under the subcircuit's name. The ports come from the `.subckt` line.
3. A letter in `GM_CORE_CELLS` for its instances and the letter in `GM_CORE_PATTERN`, on places mirrored about the middle of the array.

Every instance in gm_core except the wire loads must appear in the pattern, or the script stops. The column pitch follows the widest cell type, and cells of different heights are aligned on the channel. The dummy cells are drawn from the type named in `GM_CORE_DUMMY`.

A new tune_bank output leg needs its units in `SOURCE_PATTERN` or `SINK_PATTERN` under a new letter in `SOURCE_LEGS` or `SINK_LEGS`, and its switch and cascode lines in the tables. Note that the patterns must stay point-symmetric, so the counts of the other legs and dummies may have to move. The output port comes from the `.subckt` line of tune_bank. If a cell of gm_core uses it, the script gives it a bus and a channel track by itself.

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

![tune_bank layout](tune_bank.png)

## gm_cell

The gm_cell is drawn from the current `spice/gm_cell.spice`. The tail mirror is a unit array of 0.5/10 nmos (five units each for the diode and both tails, one each for the two bias sinks), and the input pair is one row of 6/1.5 fingers, `DACBEEBCAD`, so that in1, in2 and both dump halves share a centroid. The MIM and the rppd share the top row.

## Results

These results are from `signoff run signoff/gm_core.toml -j 1` and `signoff run signoff/tune_bank.toml -j 1` on the current drawing, where each bench is simulated on the extracted netlist (Magic, capacitance only).

| Check | gm_core | tune_bank |
|---|---|---|
| DRC, the kit's KLayout deck (antenna and density rules not run) | 0 errors | 0 errors |
| LVS | match against `spice/gm_core.spice` without its wire loads | match against `spice/tune_bank.spice` |
| Area | 482,306 um2 (1,577 by 306 um) | 61,205 um2 |
| Extracted wiring capacitance | 13,884 fF in total | 4,173 fF in total |

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| OTA1 Gm (both cells) at bank word 33 (code 8), extracted gm_core | 15 to 30 uS | 20.92 uS | 23.93 uS | 19.03 uS |
| same, schematic | | 21.07 uS | 24.13 uS | 19.15 uS |
| i1a code current at word 64, extracted tune_bank | 1.9 to 2.1 uA | 2.011 uA | 1.999 uA | 2.024 uA |

The bench `gm_core_gm1` holds n1 to n4 at vcm, drives n2 and senses the current into n3 at 1 kHz with every cell enabled. Only OTA1 sees the drive, so the figure is its Gm.

The wiring on the filter nodes of the extracted gm_core is listed below. It includes the wiring inside the cells on each node. The part outside the cells is estimated by subtracting the port wiring of the drawn gm_cell (inp 27.3 fF, inn 27.5 fF, out 15.0 fF, from `signoff extract layout/gm_cell.toml gm_cell`) once for each cell port on the node.

| Node | Cell ports | Wiring, extracted | Inside the cells | Channel and exits | Estimate in `spice/gm_core.spice` |
|---|---|---|---|---|---|
| n1 | 5 | 202 fF | 137 fF | 66 fF | 30 fF |
| n2 | 4 | 177 fF | 85 fF | 92 fF | 20 fF |
| n3 | 10 | 312 fF | 213 fF | 99 fF | 30 fF |
| n4 | 14 | 384 fF | 297 fF | 87 fF | 15 fF |
| vcm | 9 | 320 fF | 246 fF | 74 fF | none |

Note that the drawn wiring exceeds the estimate on every node, by 6 to 25 times.

The bench `notch` was run once with `signoff sim` at the typical corner on the extracted gm_core, in a scratch copy of the project whose configuration lists gm_core with its layout. The mode decoder and the buffer stayed on their schematics. Two more runs at 85 C used the extracted netlist with the wiring capacitors of some nodes taken out (`extracted` in the cell's entry). The schematic figures are those of the project's results table.

| Netlist of gm_core, typical corner | Depth at -40 C | Depth at 27 C | Depth at 85 C | Notch error at 85 C |
|---|---|---|---|---|
| schematic, estimated wire loads | | 48.9 dB | 31.6 dB | |
| extracted | 49.9 dB | 34.8 dB | 26.2 dB | +2.8% |
| extracted, without the wiring on n4 | | | 29.9 dB | +3.0% |
| extracted, without the wiring on n1 to n4 and vcm | | | 31.1 dB | +0.6% |

The 30 samples of the same run put the notch position at +4.57% (3 sigma), against a limit of 4%, with a mean error of +1.6% at 27 C. The drawn core therefore misses the notch depth at typical and 85 C by 3.8 dB. About 3.7 dB of it comes from the wiring on n4, which adds lag to the VGA load loop, and the wiring on n1, n2, n3 and vcm moves the notch about 2.4% further above f0.

The block testbench `benches/tune_bank.sp` was run at typical under plain ngspice, once on the schematic and once with the extracted bank of the current drawing in its place.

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

The gm_cell drawing passed DRC and LVS with `signoff run layout/gm_cell.toml --only drc,lvs` (area 18,436 um2). The testbench `gm_cell` was run with `signoff sim layout/gm_cell.toml gm_cell` on the extracted netlist and with `--schematic`, at the code-8 bias of 1 uA.

| Corner | gm, schematic | gm, extracted | gm/go, schematic | gm/go, extracted | Excess phase at 450 kHz, schematic | Excess phase, extracted |
|---|---|---|---|---|---|---|
| typ | 10.26 uS | 10.18 uS | 640 | 633 | -0.20 deg | -0.42 deg |
| slow_cold | 11.82 uS | 11.72 uS | 678 | 669 | +0.43 deg | +0.25 deg |
| fast_hot | 9.26 uS | 9.19 uS | 627 | 621 | -0.67 deg | -0.92 deg |

Note that the drawn cell lags 0.18 to 0.25 degrees more than its schematic. An earlier drawing of the cell, without the exit spines, was also run in plain ngspice at typical with the wiring capacitors of one group of nodes left out at a time.

| Wiring left out | Excess phase at typical |
|---|---|
| none | -0.43 deg |
| on f1 and f2 | -0.21 deg |
| on o1, m1 and m2 | -0.27 deg |
| on a1 and a2 | -0.43 deg |
| on s1 and s2 | -0.46 deg |
| all | -0.09 deg |

The fold nodes are the main cause. They carried 20 fF (f1) and 17 fF (f2) of wiring, of which about 5 fF coupled f1 to inp and 4 fF coupled f2 to inn. The capacitor clead should be retuned against the extracted cell.

## Open items

- The notch depth at typical and 85 C is 26.2 dB on the extracted gm_core (limit 30 dB), and the notch position reaches +4.57% (limit 4%). The other filter benches (all-pass, VGA phase margin and the rest) have not been run with the extracted core, and the wire loads of `spice/gm_core.spice` have not been updated from the drawn wiring.
- Mismatch was not simulated on the extracted bank or core.
- The rows of a block are stacked without packing, so the middle rows of tune_bank leave empty space on their right.
- The array is long and flat (1,577 by 306 um), so the channel tracks of the filter nodes run up to 1.2 mm.
