# Layout

The IP is one drawn cell, `doorway_biquad`, which `layout/doorway_biquad.py` assembles from the drawings of gm_core, filter_caps, c2_lead and the buffer and from the decoder's routed layout, joined by straight wires. Each analog block is drawn by a klayout.db script of its own.

![Whole cell](doorway_biquad.png)

gm_core is drawn by one klayout.db script, `layout/gm_core.py`, from the PCells of the kit's SG13_dev library. Its four gm_cell and eleven gm_cell_ratio instances, the direct-transfer keeper and the n2 hold stand in two rows, in common centroid with a dummy cell at each end of each row, and the tune_bank stands beside them. Straight Metal2, Metal3 and Metal4 wires placed by the script join the cells and the bank through a channel between the two rows, and the 100 fF MIM on n4 sits over that channel. The script reads the port lists and the gm_core instances from `spice/gm_core.spice`, `spice/gm_cell.spice`, `spice/gm_cell_ratio.spice`, `spice/keeper.spice`, `spice/hold.spice` and `spice/tune_bank.spice`, so the wiring follows the schematic without a table of its own.

![gm_core layout](gm_core.png)

## Building

You build every GDS from source into `build/layout/` with:

```
make layout
```

The target runs the decoder through the stock flow (`make flow`) if its routed layout is missing, then the drawing scripts, each with a `TMPDIR` of its own under `build/layout/`, because the PCell library writes temporary copies under `TMPDIR` by module name and two drawing runs in one folder would collide:

| Script | Writes |
|---|---|
| `layout/gm_core.py` | `tune_bank.gds`, `gm_cell.gds`, `gm_cell_ratio.gds`, `keeper.gds`, `hold.gds` and `gm_core.gds` |
| `layout/filter_caps.py` | `filter_caps.gds` |
| `layout/c2_lead.py` | `c2_lead.gds`, with the row drawer of the gm_core script |
| `layout/buffer.py` | `buffer.gds`, with the row drawer of the gm_core script |
| `layout/doorway_biquad.py` | `doorway_biquad.gds`, the whole cell |

The target also writes the schematic files without their `cparasitic` wire loads and without their includes to `build/spice/lvs/`, because LVS refuses ideal elements and takes the files one by one, and the netlist of the routed decoder. The wire loads of gm_core's drawing stay in `spice/` for the block benches that run on schematic cells. GDS files are never committed.

| Target or command | Result |
|---|---|
| `make layout-signoff` | `signoff run` of `signoff/gm_core.toml`, `filter_caps.toml`, `c2_lead.toml`, `buffer.toml` and `doorway_biquad_layout.toml`: DRC, LVS, extraction, each drawing's row and its planted fault |
| `make pex` | `build/spice/pex/`, Magic's netlist of each drawing with its fingers merged and its floating metal dropped |
| `make layout-image` | `doc/doorway_biquad.png`, `doc/tune_bank.png` and `doc/gm_core.png`, drawn with KLayout's LayoutView |
| `signoff extract signoff/gm_core.toml gm_core` | the match and `build/extracted/gm_core.spice` in seconds, for use after every change of a script (likewise for the other drawings) |
| `signoff run layout/gm_cell.toml --only drc,lvs` | the gm_cell and gm_cell_ratio drawings on their own |
| `signoff run layout/tune_bank.toml` | the tune_bank drawing on its own, with the code-current row of `benches/tune_bank_code.sp` |

The bank and the cells are checked inside gm_core, and CI runs every configuration in `signoff/` after `make layout` and `make pex`. The two configurations under `layout/` are run by hand while a block is being changed.

The rows of `signoff/gm_core.toml`, `filter_caps.toml`, `c2_lead.toml` and `buffer.toml` simulate Magic's own netlist. signoff refuses a netlist of the project's own that does not match the schematic, and a planted layout fault never matches, so the merged netlist of `make pex` would hide it. The whole cell carries no layout fault of its own, so `signoff/doorway_biquad_layout.toml` and the main configuration simulate the merged netlist.

## Whole cell

`layout/doorway_biquad.py` reads each block's GDS, copies it into the top cell with its port labels set aside, and places the blocks in gm_core's frame before it moves the origin to the lower left corner:

| Block | Place |
|---|---|
| gm_core | at the origin of its own frame |
| filter_caps | 26 um to the left of gm_core, at the height where its n3 port meets gm_core's n3 track |
| c2_lead | 12 um under filter_caps, with its bottom port under C2's bottom-plate exit |
| buffer | 12 um under the lead, its right edge in line with filter_caps |
| mode_decoder | 30 um to the left of gm_core and 5 um under its lower edge, so that its output pins lie below gm_core |

The wires follow a few fixed rules, and every wire that enters a block's area is checked against that block's metal before it is drawn:

- The filter nodes n1, n2, n3 and vcm leave gm_core's channel on Metal4 at the ends of their tracks and run straight into filter_caps, whose ports sit at the heights of the tracks. n3 turns down at a jog 22 um left of gm_core to the buffer's input.
- The decoder's outputs that gm_core takes in its channel run east on Metal3 from the decoder's right side to a column of Metal5 risers in the gap beside gm_core, and reach their channel tracks on Metal2. The outputs that the bank takes run east under gm_core and rise on Metal5 in free columns between the cell array and the bank, where the bank's Metal2 inputs end.
- The bank's ibuf and ilead outputs drop on Metal5 in the same columns and run west on Metal3 above the decoder to risers beside the buffer and the lead. iref drops straight to the lower edge.
- vdd and vss run down two 2 um Metal5 spines in the gap beside gm_core from its channel tracks. The decoder's ring and the supply ports of the other blocks join the spines on Metal5 and Metal3.

Every port of the IP is labelled in the top cell, on the metal it ends on: vin on the n1 wire and vcm on the vcm wire (Metal4), vout on the buffer's output (Metal2), en, mode and code on the decoder's input pins (Metal3), and iref, vdd and vss at the lower ends of their Metal5 wires. KLayout ends a script that raises SystemExit with status 0, so the script stops on an error with `sys.exit(1)`.

`signoff/doorway_biquad_layout.toml` checks the whole cell: DRC, LVS against the schematic files with the netlist of the routed decoder (`build/spice/mode_decoder_routed.spice`, written from the flow's netlist in the port order of the synthesised one), the band-stop function at typical, and the row `top_wiring_filter_nodes`, which reads the wiring that the top cell adds to n1 to n4 from the extraction of the whole cell that signoff supplies and from those of its blocks (`scripts/top_wiring.py`).

## gm_core

The cell array is one pattern string, one letter a cell and D a dummy cell:

```
DABC2LF0KGD
DDH1FL2CBAD
```

| Letter | Instances | Cell |
|---|---|---|
| A | xota1a, xota1b (OTA1) | gm_cell |
| B | xota2a, xota2b (OTA2) | gm_cell |
| C | xota3a, xota3b (OTA3) | gm_cell_ratio |
| G | xota3f (OTA3 fraction) | gm_cell_ratio |
| 0, 1 | xvgain0, xvgain1 (VGA input, segments 0 and 1) | gm_cell_ratio |
| 2 | xvgain2a, xvgain2b (VGA input, segment 2) | gm_cell_ratio |
| L | xvload_a, xvload_b (VGA load) | gm_cell_ratio |
| F | xvfrac, xvfrac2 (fractional VGA load) | gm_cell_ratio |
| K | xkeep (direct-transfer keeper) | keeper |
| H | xhold (n2 hold) | hold |
| D | dummy | gm_cell |

The pattern is point-symmetric, so both halves of every OTA, of segment 2, of the VGA load and of the fractional load share the centroid of the array, and so do segments 0 and 1 together. The keeper and the hold sit on mirrored places. The two fractional-load cells sit on either side of the VGA load, one in each row. The script gives the instances of a letter its places in reading order, the lower row first, so xvfrac stands in the lower row and xvfrac2 in the upper one. The OTA3 fraction sits at the end of the lower row, and a dummy cell fills its mirrored place. A dummy cell is drawn from the gm_cell tables with every device terminal on its row's supply (vss for nmos rows and passives, vdd for pmos rows), so LVS drops it as a shorted device.

The lower row is placed upright and the upper row is mirrored, so that the ports of both rows face the channel. Each port of a cell leaves it on a Metal3 exit that runs from its lowest track to the cell's channel edge and on across the channel to the port's track. Exits take even spine columns in their cell. Every upper cell is placed an odd number of spine columns along from the cell below, so that no two exits meet, and of the shifts of one, three and five columns each way the script takes the one that puts the fewest exits within 1 um of a filter-node exit of the other row.

Each net has one track in the channel. The filter nodes n1, n2, n3, n4 and vcm run on Metal4, each between two static Metal2 tracks (supplies and enables) and 1.6 um from them, with the bias lines from the bank spread between these groups. No filter node therefore runs beside another filter node or beside a bias line. Their order from the lower row is n3, vcm, n4, n1 and n2, because n3 has more exits in the lower row than in the upper one. Inside a cell, the three columns on each side of an exit of inp, inn, inq or out are kept free over the length of that exit.

The MIM xcn4 (8.2 by 8.2 um) lies over the channel in the gap after column 3. Its plates come down through via stacks to Metal3 and on to the vss and n4 tracks. The stacks are moved up or down in 0.1 um steps until their Metal4 pads lie more than 1 um from every Metal4 track.

The tune_bank leaves its ports to the left on Metal2, each on its lowest track. A column of Metal3 buses between the array and the bank brings every bank output that a cell uses (the sixteen cell currents, vdd and vss) to its channel track. The bank is moved up or down in 0.1 um steps until none of these exits lies within the channel. The bank inputs (iref, bias_en, w0 to w6, ota2_keep) and the outputs ibuf and ilead end at the bank edge.

| Item | Value |
|---|---|
| Cell pitch | 60.2 um (the widest cell with 5 um of spacing, on a 1.4 um grid) |
| Array | 11 columns in two rows |
| Channel height | 34.0 um for 31 tracks |
| Static and bias track pitch in the channel | 0.6 um |
| Gap beside a filter-node track | 1.6 um |
| Bus pitch | 0.7 um |
| Space on each side of the buses | 3 um |

Every port of gm_core is labelled in the top cell, on Metal4 (datatype 25) for the filter nodes and on Metal2 (datatype 25) for the others, on its channel track or at its bank exit. The labels of the bank and the cells are removed from gm_core, because in the flattened layout they would name nets inside the block.

## How a block is drawn

A block is a stack of rows. Every row holds devices of one kind (nmos, pmos or passives) side by side, with a tap at each end. A further tap is placed before any device that would end more than 36 um past the previous tap, which keeps every Activ within the 20 um of rule LU.b. A pmos row sits in one n-well that covers its devices and its ntap1 taps.

Each MOS gets a poly strap across its fingers, 0.14 um above Activ, with a contact and a Metal1 pad on its left. The PCell gives fingers narrower than 0.3 um dogbone contact pads 0.3 um high and a finger pitch of l + 0.44 um, so their strap lies 0.1 um above the pads. Gates and drains leave the row upwards on Metal1 and sources leave it downwards. An array can send its drains down beside the sources instead, which the gm_cell input pair does, so that its shared channels carry only gates. Above and below every row lies a channel of Metal2 tracks, one track for each net in it. A net that uses more than one channel is joined by a vertical Metal3 spine, placed in the free column nearest the middle of its pins so that its tracks stay short. The ports of a cell are placed first, inp, inn, inq and out before the others.

| Item | Value |
|---|---|
| Metal2 track and Metal3 spine width | 0.30 um |
| Track pitch inside a block | 0.80 um |
| Spine pitch | 0.70 um |
| Metal1 stub width | 0.16 um, with a 0.30 um pad at each Via1 |
| Gap between devices | 1.0 um |
| Gap between the units of the gm_cell input pair | 0.25 um |
| Run of a row before a new tap | 36 um |
| Taps | ptap1 and ntap1, 1 um by 1 um |

A unit array is drawn from a pattern string, one letter for each unit and D for a dummy with every terminal on the supply. A table maps each letter to the unit's drain, or to its drain, gate and source. The rows of an array are drawn in pairs, with the upper row mirrored onto the channel of the lower one and moved half a unit along, so that both rows share one set of tracks. A tap inside an array row takes a whole unit slot, which keeps the pins of the two rows interleaved, and the taps sit at places mirrored about the middle of the row, so that every leg keeps the centroid of its pattern. The script stops on a paired array whose interleaved Via1 pads would come within 0.5 um of each other, which at the 1 um gap happens for units shorter than 1.3 um. The gate pads of the input pair clear each other by 1.32 um.

Every other device is one line of a table: name, width, length, fingers, drain, gate and source. A resistor or MIM line gives width, length, `rppd` or `cmim`, and its two nets, with the MIM's top plate first. A resistor is drawn upright, so a long one is split into pieces in series, which LVS merges into one device.

A block is a list of steps, each an array or a row of a table, and `CELL_TYPES` maps each cell type of gm_core to its list.

## Adding a cell type or a bank leg

A new cell type needs:

1. Its `.subckt` in a file of `NETLISTS` in the script. A new file must also be added to the `schematic` list of `signoff/gm_core.toml` and to the prerequisites of the GDS in the Makefile.
2. Its device tables and a list of steps, entered in `CELL_TYPES` under the subcircuit's name. The ports come from the `.subckt` line.
3. A letter in `GM_CORE_CELLS` for its instances and the letter in `GM_CORE_PATTERN`, on places mirrored about the middle of the array.

Every instance in gm_core except the wire loads, the bank and the n4 MIM must appear in the pattern, or the script stops. The column pitch follows the widest cell type, and cells of different heights are aligned on the channel. The dummy cells are drawn from the type named in `GM_CORE_DUMMY`.

A new tune_bank output leg needs its units in `COPY_PATTERN`, `SOURCE_PATTERN` or `SINK_PATTERN` under a new letter of the matching legs table, and its switch and cascode lines in the tables. Note that the patterns must stay point-symmetric, so the counts of the other legs and dummies may have to move. The output port comes from the `.subckt` line of tune_bank. If a cell of gm_core uses it, the script gives it a bus and a channel track by itself.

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

The code-current reference and its sixteen copies (i1a to i3b, i3f, ivc0 to ivc7 and ilead) are drawn as 10/4 pmos units in two rows, each leg with one unit in each row on mirrored places:

```
DABCEFGHR01234567LD
DL76543210RHGFECBAD
```

The 28 fixed-current source units (2/4 pmos) form two rows of the same pattern, `DBRBKBRBBRBKBRBD`, with 16 units for ibuf, 8 for the fixed reference and 4 for ik. The HP1 keeper copies keep2a and keep2b are an eighth of a code copy and are drawn as single devices in the row of the enable gates. Switches, cascodes and the enable gates follow in rows of their own.

![tune_bank layout](tune_bank.png)

## gm_cell, keeper and hold

The gm_cell is 37.4 by 318.1 um. Its rows are stacked so that the filter-node ports end at the channel edge. The input pair is the top array, forty 0.2/1 units in four rows of twelve slots, where A is an xin1 finger (inp), C an xin2q finger (inq) and N the single xin2 finger (inn):

```
DACCAACCAACD
DCAACNAACCAD
DACCAACCAACD
DCAACCAACCAD
```

Every row holds five units of each side, so the two sides share their centroid in every row. The inn unit sits next to the centre of the array, and its mirrored place holds an inq unit. The output mirror (2.1/4.2) and the fold cascodes, which carry out, lie directly below the pair. The fold sources are a unit array of 1.5/2 pmos, ten for each side, in four rows of `DABABAD` and `DBABABD`. The 1/12 pmos that sets the fold-source drop (xpct) has a bias row of its own. The 120 um degeneration rppd is drawn as six upright pieces of 20 um in series.

The tail mirror is the bottom array, 0.5/20 nmos units in one column of 36 rows, one unit a row: ten units each for the diode (I) and both tails (P, Q), two each for the bias sinks xpbs (b) and xpcs (c), and a dummy at each end. Read from the top, the column holds `DIPQIQPbIPQIQPcIPQ` and then the same letters in reverse order. Every other row is moved half a unit along, as in every paired array, and a place and its mirrored place lie in rows of opposite parity, so every leg has half its units in the moved rows and all five legs share one centroid. A unit is 22.3 um wide, so two units a row would make the cell about 59 um wide and lengthen the channel of gm_core by half.

The gm_cell_ratio (55.2 by 322.5 um) is the gm_cell with an output mirror of 8.4/16.8, whose row is wider than the input pair and sets the width of the cell. It sets the cell pitch of gm_core. Its mirror row is drawn in the order mir2, nc2, nc1, mir1, sm1, sm2, so that out leaves the cell in the same column as in the gm_cell, and the exits of both cell types take the same places in gm_core.

The keeper (32.3 by 96.9 um) has its input pair and its cascodes as single rows of 6/0.5 fingers, `DABBAABBAD`, and its output mirror as two rows of 9/2 pmos fingers, `DABBAD`. The tail and the tail switch are one row with ten fingers each. The hold (34.5 by 26.6 um) is three rows of single devices.

## C2 lead

The C2 lead (104.0 by 20.8 um) is one paired array of 2/1 nmos unit fingers, in which R is a replica finger (ilead) and T a triode finger (inner), with a dummy at each row end:

```
DTTTTTTTTTTTRTTTTTTTTTTTD
DTTTTTTTTTTTRTTTTTTTTTTTD
```

The two rows are point-symmetric about the centre, so the two replica fingers and the 44 triode fingers share one centroid. Two taps split each row into three runs. The array sends its drains down beside the sources, which keeps the shared channel for the gates. It is drawn with its tracks leaving to the left and then mirrored, so that inner, ilead and vss leave it to the right. The 4 by 18 um rppd stands upright beside it, its lower head on the inner track. The ilead and vss tracks pass under and over the rppd body to the right edge.

| Port | Layer | Position (um) | Edge |
|---|---|---|---|
| bottom | Metal2 | 100.805, 20.69 | top |
| ilead | Metal2 | 103.855, 0.15 | right |
| vss | Metal2 | 103.855, 1.75 | right |

`signoff run signoff/c2_lead.toml -j 2` ended in SIGNOFF PASS with 0 DRC errors, an LVS match against `spice/c2_lead.spice`, 2,167.5 um2 and 103.3 fF of extracted wiring. Its row reads the small-signal resistance from bottom to vss at 1 kHz with 0.594 uA (code 8) into ilead, on Magic's extraction:

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| lead_resistance_code8 | 3.5 to 4.7 kOhm | 4.073 kOhm | 3.924 kOhm | 4.098 kOhm |

The limit lies 15% either side of the typical schematic value (4.07 kOhm). Half of the triode fingers give 6.96 kOhm and half of the replica fingers 2.78 kOhm at typical on the schematic (`benches/c2_lead.sp` on scratch copies of the lead), so a lost half of either device fails the row.

## Results

These results are from `signoff run signoff/gm_core.toml -j 3` on the drawing with two fractional-load cells, which ended in SIGNOFF PASS with 922 devices and 27 ports matched, where each bench is simulated on the netlist extracted by Magic (capacitance only).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (antenna and density rules not run) | 0 errors |
| LVS | match against `spice/gm_core.spice` without its wire loads, with `spice/gm_cell.spice`, `spice/gm_cell_ratio.spice`, `spice/keeper.spice`, `spice/hold.spice` and `spice/tune_bank.spice` |
| Area (bounding box) | 585,997 um2 (863.1 by 678.9 um) |
| Extracted wiring capacitance (`gm_core.wiring_fF`) | 16,707 fF |

| Row | Netlist | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota1_gm_code8 | extracted | 15 to 30 uS | 26.87 uS | 28.03 uS | 26.08 uS |
| ota1_gm_code8 | schematic | | 27.01 uS | 28.20 uS | 26.21 uS |
| vga_gain_half | extracted | 0.45 to 0.55 | 0.4750 | 0.4747 | 0.4754 |
| vga_gain_half | schematic | | 0.4750 | 0.4747 | 0.4754 |
| vga_gain_one | extracted | 0.9 to 1.1 | 0.9495 | 0.9488 | 0.9502 |
| vga_gain_one | schematic | | 0.9495 | 0.9488 | 0.9502 |

The schematic figures are from `signoff sim signoff/gm_core.toml gm_core_gm1 gm_core_vga --schematic --corner typ,slow_cold,fast_hot`, with the wire loads below. Every row uses bank word 33, between codes 10 and 11 of the code table, with 2 uA into iref. The bench `gm_core_gm1` holds n1 to n4 at vcm, drives n2 and senses the current into n3 at 1 kHz with every cell enabled. Only OTA1 sees the drive, so the figure is its Gm. The bench `gm_core_vga` drives n1, holds n2 and n3 at vcm and reads n4 at 1 kHz, with the VGA load on and segment 0 on alone (A = 0.5) and then with segment 1 as well (A = 1). Both VGA rows read 2/2.1 of their nominal gain, because the two fractional-load cells add a tenth of a cell to the two load cells.

The wiring on each node was summed from the capacitors of the extracted netlist (`build/extracted/magic/gm_core.spice`, written by `make pex`) that touch it. On a filter node it includes the wiring inside the cells on that node. The schematic carries these sums, rounded to 1 fF, as wire loads to vss.

| Node | Cell ports | Wiring, extracted | Of it to vss | Wire load in `spice/gm_core.spice` |
|---|---|---|---|---|
| n1 | 10 | 203.3 fF | 115.6 fF | 203 fF |
| n2 | 6 | 103.5 fF | 67.5 fF | 104 fF |
| n3 | 15 | 207.5 fF | 101.8 fF | 208 fF |
| n4 | 16 | 217.3 fF | 106.3 fF | 217 fF |
| vcm | 19 | 357.1 fF | 229.7 fF | 357 fF |

The inner nodes of the gm_cell were read on the two OTA1 cells, which give the same figures within 0.2 fF, and those of the gm_cell_ratio on the VGA input cell xvgain1. xvgain0 and xvfrac give the same figures within 0.1 fF. Magic's netlist names the nets of the OTA1 cells by position, so they were found from the input devices on n2 and the tail units on their ib.

| Node | gm_cell (OTA1), extracted | Wire load in `spice/gm_cell.spice` | gm_cell_ratio (xvgain1), extracted | Wire load in `spice/gm_cell_ratio.spice` |
|---|---|---|---|---|
| s1 | 104.9 fF | 105 fF | 95.1 fF | 95 fF |
| s2 | 85.9 fF | 86 fF | 76.0 fF | 76 fF |
| f1 | 57.1 fF | 57 fF | 55.8 fF | 56 fF |
| f2 | 50.5 fF | 51 fF | 51.2 fF | 51 fF |
| o1 | 7.8 fF | 8 fF | 7.4 fF | 7 fF |
| m1 | 9.8 fF | 10 fF | 16.1 fF | 16 fF |
| m2 | 3.4 fF | 3 fF | 4.1 fF | 4 fF |

The degeneration nodes s1 and s2 carry 20 to 30 fF more than on the previous drawing, because their Metal3 spines run the whole length of the tail column, which now has 36 rows instead of nine. The two cell types differ there by about 10 fF because the s1 and s2 spines of the gm_cell lie in adjacent columns for about 300 um, and those of the gm_cell_ratio one column apart.

For comparison, `signoff extract layout/gm_cell.toml gm_cell gm_cell_ratio` of the cells on their own gives 25.2 fF on inp, 3.2 fF on inn, 21.3 fF on inq and 6.8 fF on out for either cell, within 0.1 fF. The keeper, whose drawing is unchanged, gave 8.6 fF on inp, 8.1 fF on inn and 15.5 fF on out in its own extraction. About 149 fF of the wiring on n3 is therefore inside its cells, and the channel and the exits carry the rest. Most of a gm_cell's input wiring comes from the twenty gate straps, contacts and stubs on each side of the pair, and from its gate tracks in two channels.

## Planted fault

`signoff/gm_core.toml` plants one layout fault, `tests/faults/vga_copy_slip.patch`. It maps the letter of the ivc1 copy in `COPY_LEGS` to the drain of ivc2, a slip in one entry of the table. The ivc1 units are then drawn on the ivc2 leg, so the VGA input cell of segment 1 gets no current. signoff builds the patched copy with `make layout` and simulates the row `vga_gain_one` alone on Magic's netlist of the patched drawing, which must fail. In the last run the row read 0.475 to 0.482 at the three corners and the fault was caught.

## Output buffer

The output buffer is drawn by `layout/buffer.py` with the row drawer of gm_core, and is 53.4 by 113.6 um. From the bottom, its rows are the switches of the disable path and the bias input, the bias mirror array, the input pair, the mirror load, the output row (xmout, xsout, xpull and xinvp) and the passives (Cc, then Rz). The matched devices are unit arrays, one letter a unit and D a dummy:

| Array | Unit (W/L, um) | Pattern | Letters |
|---|---|---|---|
| Input pair | 4/1 nmos | `DABBAABBAD` | A xmp, B xmn |
| Mirror load | 4/0.5 pmos, drains down | `DABBAABBAD` | A xmlo, B xmld |
| Bias mirror | 2/2 nmos | four rows, below | M xmdiode, T xmtail, S xmsink |

```
DSSTSSTSSD
DSSSTMSSSD
DSSSDTSSSD
DSSTSSTSSD
```

The bias pattern is point-symmetric, so the six tail units and the 24 sink units share one centroid. The diode has a single unit, which sits next to the centre with a dummy in its mirrored place. Every unit is a device of its own with two end strips, so `spice/buffer.spice` gives xmp, xmn, xmld and xmlo four fingers, and the junction areas and perimeters of all arrayed devices are those of separate units. xsout is drawn with vdd on its inner strips, so that sout stays in the channel below the output row, and its as and ad are swapped to match.

Each port leaves on the Metal2 track of its net that reaches furthest toward its edge, runs on to that edge and is labelled 0.15 um inside its end (10/25). The table gives the end of each exit in the block's own coordinates, with the origin at the lower left corner.

| Port | Layer | x (um) | y (um) | Edge |
|---|---|---|---|---|
| out | Metal2 | 0 | 81.55 | left |
| inn | Metal2 | 0 | 50.35 | left |
| inp | Metal2 | 53.43 | 48.75 | right |
| vdd | Metal2 | 53.43 | 62.75 | right |
| vss | Metal2 | 53.43 | 22.45 | right |
| en | Metal2 | 53.43 | 4.95 | right |
| ib | Metal2 | 53.43 | 0.15 | right |

The follower loop is closed outside the block, so inn and out are separate nets in the layout and in LVS. The out exit starts at the drains of xmout, which stands at the left end of the output row.

### Results

These results are from `signoff run signoff/buffer.toml -j 2`, which ended in SIGNOFF PASS with 0 DRC errors, an LVS match of 19 devices and 7 ports, an area of 6,070 um2 and 291.3 fF of wiring. The row `buffer_phase_margin` runs `benches/buffer_pm.sp` unchanged on Magic's netlist, at -40 and 85 C at every corner as the specification's row does. The schematic figures are from `signoff sim signoff/doorway_biquad.toml buffer_pm --corner typ,slow_cold,fast_hot` on the schematic with four-finger pair and load devices.

| Corner | Temperature | Extracted layout | Schematic |
|---|---|---|---|
| typ | -40 C | 70.25 deg | 70.40 deg |
| typ | 85 C | 71.05 deg | 71.57 deg |
| slow_cold | -40 C | 75.30 deg | 75.46 deg |
| slow_cold | 85 C | 76.40 deg | 76.98 deg |
| fast_hot | -40 C | 64.27 deg | 64.39 deg |
| fast_hot | 85 C | 65.05 deg | 65.49 deg |

The limit is 55 degrees. In the extraction (`signoff extract signoff/buffer.toml buffer`), 54 fF of wiring touches out, most of it the two sink tracks that run the width of the bias array, and 35 fF touches first.

## Open items

- The wiring is 203 to 217 fF on n1, n3 and n4, well above the 100 fF aimed for on each filter node. The C2 lead and the fractional load were set with it.
- `layout/gm_cell.toml` was run with `--only drc,lvs` on this drawing (0 DRC errors and an LVS match for both cell types), and `layout/tune_bank.toml` was not rerun. The blocks are checked in full only inside gm_core.
- The main configuration was not run on this drawing. The tail column made gm_core 56% taller, and the s1 and s2 wire loads rose with it.
- The rows of a block are stacked without packing, so the middle rows of tune_bank leave empty space on their right.
- The main configuration still simulates the output buffer from its schematic.

## filter_caps

filter_caps is drawn by `layout/filter_caps.py` from the kit's cmim PCell, one 25.765 um square unit (about 1 pF) for every capacitor of `spice/filter_caps.spice`. `make build/layout/filter_caps.gds` draws it on its own, and `make layout` draws it with the rest. The units stand on one grid, given by one pattern string with the top line drawn at the top:

```
DDDDDDD.
DBBABBD.
DBAAABD.
DBBABBDV
DDDDDDDV
```

| Letter | Units | Top plate | Bottom plate |
|---|---|---|---|
| A | 5 (C1) | n3 | n1 |
| B | 10 (C2) | n2 | c2_bottom |
| D | 20 (dummy) | vss | vss |
| V | 2 (vcm decoupling) | vcm | vss |

C1 is a plus at the centre of the 5 by 3 core and C2 fills the other ten places, so both share the centroid of the array. The bottom plates (Metal5) carry the nodes that are driven or held at low impedance, and the top plates (TopMetal1) carry the high-impedance nodes n2 and n3. Neighbouring units whose plates share a net are joined by bridges across the gap, on TopMetal1 for the top plates and on Metal5 for the bottom plates. The plus splits C2 into two halves. Their top plates are joined by a TopMetal1 strip in the gap above the plus, and their bottom plates by a Metal2 wire below the array. The dummy ring is tied to vss at its lower left unit.

Every exit leaves the core below its lower row, comes down to Metal4 in the gap and runs down a column gap of the dummy row into the band below the array. n1, n2, n3 and vcm then run straight to the right edge, each from its own column, and vcm crosses n1 and n2 on Metal3. No two filter nodes share a gap or a column.

| Item | Value |
|---|---|
| Unit pitch | 30.405 um (a gap of 4.64 um, which holds a 1.64 um TopMetal1 strip 1.64 um from the plates on both sides) |
| Bridge width | 2.0 um |
| Exit and port wires | 0.3 um |
| Size | 239.8 by 184.0 um |

The ports end on Metal4 at the block edge, labelled on 50/25. The four filter-node ports are spaced as the Metal4 tracks of the gm_core channel, so with both blocks at the same height they line up with those tracks.

| Port | Edge | x (um) | y (um) |
|---|---|---|---|
| n3 | right | 239.8 | 3.4 |
| vcm | right | 239.8 | 10.2 |
| n1 | right | 239.8 | 23.2 |
| n2 | right | 239.8 | 30.0 |
| c2_bottom | bottom | 59.09 | 0 |
| vss | bottom | 3.6 | 0 |

`signoff/filter_caps.toml` checks the drawing against the schematic without its n1 wire load (`build/spice/lvs/filter_caps.spice`, written by `make layout`) and holds one row, C2/C1 between 1.96 and 2.04. Q is half the square root of C2/C1, so the row holds Q within 1% of 0.707. The bench `benches/filter_caps_ratio.sp` drives n3 and then n2 at 100 kHz, with every other node held by a source, and reads C1 from the current into n1 and C2 from the current into c2_bottom. The planted fault `tests/faults/c1_unit_in_c2.patch` draws the upper arm of the plus as a C2 unit.

| Figure (extracted layout, `signoff run signoff/filter_caps.toml -j 2`) | typ | slow_cold | fast_hot |
|---|---|---|---|
| C1 | 5.010 pF | 5.507 pF | 4.513 pF |
| C2 | 10.020 pF | 11.014 pF | 9.027 pF |
| C2/C1 | 2.0000 | 2.0000 | 2.0000 |
| C2/C1 with the planted fault | 2.7504 | 2.7503 | 2.7504 |

The wiring that Magic extracts (`signoff extract signoff/filter_caps.toml filter_caps`), apart from the units themselves:

| Node | Wiring | Of it to the other plate of its own capacitor |
|---|---|---|
| n1 | 58.8 fF | 10.8 fF (n3) |
| n2 | 66.7 fF | 21.7 fF (c2_bottom) |
| n3 | 41.7 fF | 10.8 fF (n1) |
| c2_bottom | 111.3 fF | 21.7 fF (n2) |
| vcm | 13.0 fF | |

n2 and n3 couple to each other by 9.3 fF. Their plates face each other across ten gaps of the array, and the strip that joins the C2 halves runs 1.78 um from the top plate of the upper C1 arm. The rest of their wiring goes to vss (14.9 fF on n2, 1.9 fF on n3) and to the substrate (19.3 and 19.4 fF). The port wire of n3 runs 150 um along the band below the array. n1 carries 42.4 fF to vss and the substrate, against the 100 fF estimate of `xc1_bottom` that the schematic still holds.
