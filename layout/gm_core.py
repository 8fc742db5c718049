# gm_core layout

import math
import os
import klayout.db as db

# Unit devices, um
SINK_UNIT = (0.5, 4.0)
SOURCE_UNIT = (2.0, 4.0)
COPY_UNIT = (10.0, 4.0)

# Drawing rules, um
DEVICE_GAP = 1.0
TRACK_PITCH = 0.8
SPINE_PITCH = 0.7
TAP_SPACING = 36.0
WELL_MARGIN = 0.6
EXIT_RISE = 1.0
EXIT_LEFT = -2.0
PAD_CLEARANCE = 0.5

# Fingers narrower than a contact get dogbone pads of this height from the PCell
DOGBONE = 0.3

# Units of the gm_cell input pair stand closer, so that twelve fit in the width of the other rows
NARROW_GAP = 0.25

# Cell ports that carry the filter nodes
QUIET_PORTS = ("inp", "inn", "inq", "out")

# gm_core assembly, um
CELL_SPACING = 5.0
CHANNEL_MARGIN = 1.5
SIGNAL_GAP = 1.6
CHANNEL_PITCH = 0.6
BUS_MARGIN = 3.0
CAP_SIZE = 8.2
CAP_COLUMN = 3

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "metal5": (67, 0), "topmetal1": (126, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal2_label": (10, 25), "metal4_label": (50, 25),
}
PCELLS = {}

# Sink array, one letter a unit, D a dummy
SINK_PATTERN = """
D6R5X6R46R5X6R3F6R5X6R46RD
D5X6R2CD6R5X6R46R5X6R3F6RD
D5X6R46R5X6R16R5X6R46R5X6D
DR3F6R5X6R46R5X6R2CD6R5X6D
DR46R5X6R3F60R5X6R46R5X6RD
DR6X5R64R6X5RD6F3R6X5R64RD
D6X5R6DC2R6X5R64R6X5R6F3RD
D6X5R64R6X5R61R6X5R64R6X5D
DR6F3R6X5R64R6X5R6DC2R6X5D
DR64R6X5R6F3R6X5R64R6X5R6D
"""
SINK_LEGS = {
    "R": "nref", "F": "nmirror", "X": "nfixed", "C": "nfcas",
    "0": "nsink0", "1": "nsink1", "2": "nsink2", "3": "nsink3", "4": "nsink4", "5": "nsink5", "6": "nsink6",
}

# Fixed-current source array
SOURCE_PATTERN = """
DBRBKBRBBRBKBRBD
DBRBKBRBBRBKBRBD
"""
SOURCE_LEGS = {"R": "pfref_top", "B": "ibuf_top", "K": "ik_top"}

# Code-current copies, two fingers each
COPY_PATTERN = """
DABCEFGHR01234567LD
DL76543210RHGFECBAD
"""
COPY_LEGS = {
    "R": "pref_top", "A": "i1a_top", "B": "i1b_top", "C": "i2a_top", "E": "i2b_top", "F": "i3a_top", "G": "i3b_top", "H": "i3f_top",
    "0": "ivc0_top", "1": "ivc1_top", "2": "ivc2_top", "3": "ivc3_top", "4": "ivc4_top", "5": "ivc5_top", "6": "ivc6_top",
    "7": "ivc7_top",
    "L": "ilead_top",
}

# Remaining devices: name, width, length, fingers, drain, gate, source
SINK_SWITCHES = """
inv_en_n          0.3   0.13  1  en_b          en         vss
inv_keep_n        0.3   0.13  1  keep_b        ota2_keep  vss
nand_keeper_n1    0.3   0.13  1  keeper_b      ota2_keep  keeper_stack
nand_keeper_n2    0.3   0.13  1  keeper_stack  en         vss
nand_code2_n1     0.3   0.13  1  code2_b       keep_b     code2_stack
nand_code2_n2     0.3   0.13  1  code2_stack   en         vss
footer            2     0.13  1  nfoot         en         vss
sw_ref_n          2     0.13  1  nsw_ref       en         nref
sw_bit0           0.3   0.13  1  nsw0          w0         nsink0
sw_bit1           0.3   0.13  1  nsw1          w1         nsink1
sw_bit2           0.3   0.13  1  nsw2          w2         nsink2
sw_bit3           0.3   0.13  1  nsw3          w3         nsink3
sw_bit4           0.48  0.13  1  nsw4          w4         nsink4
sw_bit5           0.96  0.13  1  nsw5          w5         nsink5
sw_bit6           1.92  0.13  1  nsw6          w6         nsink6
park_ncas         0.3   0.13  1  ncas          en_b       nfoot
park_nmirror      0.3   0.13  1  nmirror       en_b       nfoot
cut_fcas          0.3   0.13  1  pfcas         en         nfcas_top
cut_bias          0.3   0.13  1  pcas          en         nbias_top
diode_bias        1     2     1  nbias         nbias      vss
sink_bias         1     2     1  nbias_top     nbias      vss
"""
SINK_CASCODES = """
cas_ref           32    3     4  ncas          ncas       nsw_ref
cas_bit0          0.5   3     1  pcode         ncas       nsw0
cas_bit1          1     3     1  pcode         ncas       nsw1
cas_bit2          2     3     1  pcode         ncas       nsw2
cas_bit3          4     3     1  pcode         ncas       nsw3
cas_bit4          8     3     1  pcode         ncas       nsw4
cas_bit5          16    3     2  pcode         ncas       nsw5
cas_bit6          32    3     4  pcode         ncas       nsw6
cas_fixed         16    3     2  pfixed        ncas       nfixed
cas_fcas          2     3     1  nfcas_top     ncas       nfcas
follower          1     3     1  follower      ncas       nmirror
"""
SOURCE_LOGIC = """
inv_en_p          0.6   0.5   1  en_b          en         vdd
inv_keep_p        0.6   0.5   1  keep_b        ota2_keep  vdd
nand_keeper_p1    0.6   0.5   1  keeper_b      ota2_keep  vdd
nand_keeper_p2    0.6   0.5   1  keeper_b      en         vdd
nand_code2_p1     0.6   0.5   1  code2_b       keep_b     vdd
nand_code2_p2     0.6   0.5   1  code2_b       en         vdd
park_iref         0.5   1     1  iref          en         vdd
pass_iref         2     1     1  ncas          en_b       iref
pass_follower     2     0.5   1  follower      en_b       vdd
park_pcode        0.5   1     1  pcode         en         vdd
copy_bias         5     4     1  nbias         pcode      vdd
copy_keep2a       0.5   4     1  keep2a_top    pcode      vdd
copy_keep2b       0.5   4     1  keep2b_top    pcode      vdd
diode_pcas        2     4     1  pcas          pcas       vdd
park_pcas         0.5   1     1  pcas          en         vdd
park_pfixed       0.5   1     1  pfixed        en         vdd
diode_pfcas       0.3   6     1  pfcas         pfcas      vdd
park_pfcas        0.5   1     1  pfcas         en         vdd
"""
CODE_SWITCHES = """
sw_ref            4     0.5   1  pref_mid      en_b       pref_top
sw_i1a            4     0.5   1  i1a_mid       en_b       i1a_top
sw_i1b            4     0.5   1  i1b_mid       en_b       i1b_top
sw_i2a            4     0.5   1  i2a_mid       code2_b    i2a_top
sw_i2b            4     0.5   1  i2b_mid       code2_b    i2b_top
sw_i3a            4     0.5   1  i3a_mid       en_b       i3a_top
sw_i3b            4     0.5   1  i3b_mid       en_b       i3b_top
sw_i3f            4     0.5   1  i3f_mid       en_b       i3f_top
sw_ivc0           4     0.5   1  ivc0_mid      en_b       ivc0_top
sw_ivc1           4     0.5   1  ivc1_mid      en_b       ivc1_top
sw_ivc2           4     0.5   1  ivc2_mid      en_b       ivc2_top
sw_ivc3           4     0.5   1  ivc3_mid      en_b       ivc3_top
sw_ivc4           4     0.5   1  ivc4_mid      en_b       ivc4_top
sw_ivc5           4     0.5   1  ivc5_mid      en_b       ivc5_top
sw_ivc6           4     0.5   1  ivc6_mid      en_b       ivc6_top
sw_ivc7           4     0.5   1  ivc7_mid      en_b       ivc7_top
sw_ilead          4     0.5   1  ilead_mid     en_b       ilead_top
sw_keep2a         0.3   1.5   1  keep2a_mid    keeper_b   keep2a_top
sw_keep2b         0.3   1.5   1  keep2b_mid    keeper_b   keep2b_top
"""
CODE_CASCODES = """
cas_ref_p         20    1     2  pcode         pcas       pref_mid
cas_i1a           20    1     2  i1a           pcas       i1a_mid
cas_i1b           20    1     2  i1b           pcas       i1b_mid
cas_i2a           20    1     2  i2a           pcas       i2a_mid
cas_i2b           20    1     2  i2b           pcas       i2b_mid
cas_i3a           20    1     2  i3a           pcas       i3a_mid
cas_i3b           20    1     2  i3b           pcas       i3b_mid
cas_i3f           20    1     2  i3f           pcas       i3f_mid
cas_ivc0          20    1     2  ivc0          pcas       ivc0_mid
cas_ivc1          20    1     2  ivc1          pcas       ivc1_mid
cas_ivc2          20    1     2  ivc2          pcas       ivc2_mid
cas_ivc3          20    1     2  ivc3          pcas       ivc3_mid
cas_ivc4          20    1     2  ivc4          pcas       ivc4_mid
cas_ivc5          20    1     2  ivc5          pcas       ivc5_mid
cas_ivc6          20    1     2  ivc6          pcas       ivc6_mid
cas_ivc7          20    1     2  ivc7          pcas       ivc7_mid
cas_ilead         20    1     2  ilead         pcas       ilead_mid
cas_keep2a        0.5   1     1  i2a           pcas       keep2a_mid
cas_keep2b        0.5   1     1  i2b           pcas       keep2b_mid
"""
FIXED_SWITCHES = """
swf_ref           1     0.5   1  pfref_mid     en_b       pfref_top
swf_ibuf          2     0.5   1  ibuf_mid      en_b       ibuf_top
swf_ik            1     1     1  ik_mid        en_b       ik_top
"""
FIXED_CASCODES = """
casf_ref          8     1     1  pfixed        pfcas      pfref_mid
casf_ibuf         16    1     2  ibuf          pfcas      ibuf_mid
casf_ik           4     1     1  ik            pfcas      ik_mid
"""

# gm_cell input pair, one 0.2 um finger a unit: A in1, N in2 (inn), C in2q (inq).
# Every row holds five units of each side, and the lone inn unit sits beside the centre.
INPUT_UNIT = (0.2, 1.0)
INPUT_PATTERN = """
DACCAACCAACD
DCAACNAACCAD
DACCAACCAACD
DCAACCAACCAD
"""
INPUT_LEGS = {"A": ("f1", "inp", "s1"), "N": ("f2", "inn", "s2"), "C": ("f2", "inq", "s2")}

# gm_cell tail mirror: I diode, P tail1, Q tail2, b pbs, c pcs.
# A 20 um unit takes a row of its own, because two in a row would widen every cell by half. The column is
# mirrored about its middle, so every leg has as many units in the shifted rows as in the others.
TAIL_UNIT = (0.5, 20.0)
TAIL_PATTERN = """
D
I
P
Q
I
Q
P
b
I
P
Q
I
Q
P
c
I
P
Q
Q
P
I
c
P
Q
I
Q
P
I
b
P
Q
I
Q
P
I
D
"""
TAIL_LEGS = {"I": ("ib", "ib", "sd"), "P": ("s1", "ib", "t1"), "Q": ("s2", "ib", "t2"), "b": ("pb", "ib", "t3"), "c": ("pcas", "ib", "t4")}

# gm_cell fold sources, one xpbd unit each: A src1, B src2
FOLD_UNIT = (1.5, 2.0)
FOLD_PATTERN = """
DABABAD
DBABABD
DBABABD
DABABAD
"""
FOLD_LEGS = {"A": ("f1", "pb", "a1"), "B": ("f2", "pb", "a2")}

CELL_SWITCHES = """
sd                4     0.5   1  sd            en         vss
st1               4     0.5   1  t1            en         vss
st2               4     0.5   1  t2            en         vss
st3               0.5   2     1  t3            en         vss
st4               0.5   2     1  t4            en         vss
invn              0.5   10    1  enb           en         vss
"""
CELL_MIRROR = """
nc1               4     0.5   1  o1            o1         m1
mir1              2.1   4.2   1  m1            m1         q1
sm1               4     0.5   1  q1            en         vss
nc2               4     0.5   1  out           o1         m2
mir2              2.1   4.2   1  m2            m1         q2
sm2               4     0.5   1  q2            en         vss
"""
# The gm_cell_ratio mirror is 16 times the area. nc2 stands after mir2, so that out leaves the cell in
# the same column as in gm_cell and the exits of gm_core keep their places.
CELL_RATIO_MIRROR = """
mir2              8.4   16.8  1  m2            m1         q2
nc2               4     0.5   1  out           o1         m2
nc1               4     0.5   1  o1            o1         m1
mir1              8.4   16.8  1  m1            m1         q1
sm1               4     0.5   1  q1            en         vss
sm2               4     0.5   1  q2            en         vss
"""
CELL_FOLD = """
sp1               8     1     1  a1            enb        vdd
pc1               4     0.5   1  o1            pcas       f1
pc2               4     0.5   1  out           pcas       f2
sp2               8     1     1  a2            enb        vdd
"""
CELL_FOLD_BIAS = """
invp              0.3   1     1  enb           en         vdd
sp3               4     1     1  a3            enb        vdd
pbd               1.5   2     1  pb            pb         a3
"""
# pct is 12 um long, so the cascode bias has a row of its own beside the shorter bias devices
CELL_CASCODE_BIAS = """
sp4               4     1     1  a4            enb        vdd
pct               1     12    1  y4            pcas       a4
pcd               0.8   0.5   1  pcas          pcas       y4
pcoff             0.3   2     1  pcas          en         vdd
"""
# Passives: name, width, length, kind, then the nets (a MIM's top plate first).
# The 120 um rppd is drawn as six pieces in series, which LVS merges, to keep the cell low.
CELL_PASSIVES = """
rdeg1             0.5   20    rppd  s1         r1
rdeg2             0.5   20    rppd  r2         r1
rdeg3             0.5   20    rppd  r2         r3
rdeg4             0.5   20    rppd  r4         r3
rdeg5             0.5   20    rppd  r4         r5
rdeg6             0.5   20    rppd  s2         r5
"""

# Keeper pair, cascodes and output mirror, one finger a unit: A the x1 side, B the x2 side
KEEPER_PATTERN = "DABBAABBAD"
KEEPER_MIRROR_PATTERN = """
DABBAD
DABBAD
"""
KEEPER_PAIR = {"A": ("x1", "inp", "t"), "B": ("x2", "inn", "t")}
KEEPER_CASCODE = {"A": ("pm", "vcasn", "x1"), "B": ("out", "vcasn", "x2")}
KEEPER_MIRROR = {"A": ("pm", "pm", "vdd"), "B": ("out", "pm", "vdd")}
KEEPER_SINKS = """
tail              100   1     10 t             bias       st
st                20    0.13  10 st            en         vss
"""
KEEPER_INPUT = """
invn              0.5   10    1  enb           en         vss
sref              1     0.13  1  ib            en         bias
sbias             0.3   0.13  1  bias          enb        vss
diode             2     1     1  bias          bias       sd
sd                0.4   0.13  1  sd            en         vss
"""
KEEPER_SWITCHES = """
pbs               2     1     1  pb            bias       spb
spb               0.4   0.13  1  spb           en         vss
casb              0.3   4     1  vcasn         vcasn      t
casoff            0.3   0.13  1  vcasn         enb        vss
"""
KEEPER_PULLUPS = """
invp              0.3   1     1  enb           en         vdd
tup               0.5   0.5   1  t             en         vdd
pbd               1     2     1  pb            pb         vdd
pbsrc             1     2     1  vcasn         pb         vdd
pbup              0.3   0.5   1  pb            en         vdd
pmup              0.3   0.5   1  pm            en         vdd
"""

# n2 hold
HOLD_SWITCHES = """
invn              0.5   10    1  enb           en         vss
sref              0.3   0.13  1  ib            en         bias
sbias             0.3   0.13  1  bias          enb        vss
diode             1     2     1  bias          bias       sd
sd                0.3   0.13  1  sd            en         vss
tail              1     2     1  t             bias       st
st                0.3   0.13  1  st            en         vss
"""
HOLD_PULLUPS = """
invp              0.3   1     1  enb           en         vdd
tup               0.3   1     1  t             en         vdd
pmup              0.3   1     1  pm            en         vdd
md                2     4     1  pm            pm         vdd
mo                2     4     1  out           pm         vdd
"""
HOLD_PAIR = """
in1               0.5   8     1  pm            inp        t
in2               0.5   8     1  out           inn        t
"""

# gm_core cell array, point-symmetric, one letter a cell and D a dummy cell
GM_CORE_PATTERN = """
DABC2LF0KGD
DDH1FL2CBAD
"""
GM_CORE_CELLS = {
    "A": ["xota1a", "xota1b"], "B": ["xota2a", "xota2b"], "C": ["xota3a", "xota3b"],
    "0": ["xvgain0"], "1": ["xvgain1"], "2": ["xvgain2a", "xvgain2b"], "L": ["xvload_a", "xvload_b"],
    "F": ["xvfrac", "xvfrac2"], "G": ["xota3f"], "K": ["xkeep"], "H": ["xhold"],
}
GM_CORE_BANK = "xbank"
GM_CORE_CAP = "xcn4"
# Filter nodes from the lower row up, n3 first because most of its exits leave the lower row
GM_CORE_SIGNALS = ["n3", "vcm", "n4", "n1", "n2"]
GM_CORE_DUMMY = "gm_cell"
NETLISTS = ["spice/gm_core.spice", "spice/gm_cell.spice", "spice/gm_cell_ratio.spice", "spice/keeper.spice", "spice/hold.spice", "spice/tune_bank.spice"]


# Read a device table into tuples
def table(text):
    devices = []
    for line in text.strip().splitlines():
        name, width, length, fingers, *nets = line.split()
        if fingers in ("rppd", "cmim"):
            devices.append((fingers, float(width), float(length), *nets))
        else:
            devices.append((float(width), float(length), int(fingers), *nets))
    return devices


# Expand a pattern string into rows of unit devices
def unit_rows(pattern, legs, unit, gate, source, supply):
    rows = []
    for line in pattern.split():
        row = []
        for letter in line:
            leg = (supply, supply, supply) if letter == "D" else legs[letter]
            if isinstance(leg, str):
                leg = (leg, gate, source)
            row.append((*unit, 1, *leg))
        rows.append(row)
    return rows


# Steps of a block drawing
def array(kind, pattern, legs, unit, gate=None, source=None, supply="vss", gap=DEVICE_GAP, drains="up"):
    return "array", kind, unit_rows(pattern, legs, unit, gate, source, supply), unit, gap, drains


def row(kind, text):
    return "row", kind, table(text)


# Finger pitch, gate start, Activ top and strap bottom of a MOS
def finger(width, length, fingers):
    if width / fingers < DOGBONE:
        return length + 0.44, 0.37, DOGBONE, DOGBONE + 0.1
    return length + 0.38, 0.34, width / fingers, width / fingers + 0.14


# Measure the width that a device takes in its row
def footprint(device):
    if device[0] == "rppd":
        return device[1] + 0.4
    if device[0] == "cmim":
        return device[1] + 1.2
    width, length, fingers, *_ = device
    return 0.65 + fingers * finger(width, length, fingers)[0] + 0.3


# Blocks as lists of steps
TUNE_BANK = [
    array("nmos", SINK_PATTERN, SINK_LEGS, SINK_UNIT, "nmirror", "nfoot"),
    row("nmos", SINK_SWITCHES),
    row("nmos", SINK_CASCODES),
    row("pmos", SOURCE_LOGIC),
    row("pmos", CODE_CASCODES),
    row("pmos", CODE_SWITCHES),
    array("pmos", COPY_PATTERN, COPY_LEGS, COPY_UNIT, "pcode", "vdd", "vdd"),
    row("pmos", FIXED_CASCODES),
    row("pmos", FIXED_SWITCHES),
    array("pmos", SOURCE_PATTERN, SOURCE_LEGS, SOURCE_UNIT, "pfixed", "vdd", "vdd"),
]


# Stack the rows of a transconductor cell around its output mirror
def transconductor(mirror):
    return [
        array("nmos", TAIL_PATTERN, TAIL_LEGS, TAIL_UNIT),
        row("nmos", CELL_SWITCHES),
        row("passive", CELL_PASSIVES),
        row("pmos", CELL_FOLD_BIAS),
        row("pmos", CELL_CASCODE_BIAS),
        array("pmos", FOLD_PATTERN, FOLD_LEGS, FOLD_UNIT, supply="vdd"),
        row("pmos", CELL_FOLD),
        row("nmos", mirror),
        array("nmos", INPUT_PATTERN, INPUT_LEGS, INPUT_UNIT, gap=NARROW_GAP, drains="down"),
    ]


GM_CELL = transconductor(CELL_MIRROR)
GM_CELL_RATIO = transconductor(CELL_RATIO_MIRROR)
KEEPER = [
    row("nmos", KEEPER_SINKS),
    row("nmos", KEEPER_INPUT),
    row("nmos", KEEPER_SWITCHES),
    row("pmos", KEEPER_PULLUPS),
    array("pmos", KEEPER_MIRROR_PATTERN, KEEPER_MIRROR, (9.0, 2.0), supply="vdd"),
    array("nmos", KEEPER_PATTERN, KEEPER_CASCODE, (6.0, 0.5)),
    array("nmos", KEEPER_PATTERN, KEEPER_PAIR, (6.0, 0.5)),
]
HOLD = [
    row("nmos", HOLD_SWITCHES),
    row("pmos", HOLD_PULLUPS),
    row("nmos", HOLD_PAIR),
]
CELL_TYPES = {"gm_cell": GM_CELL, "gm_cell_ratio": GM_CELL_RATIO, "keeper": KEEPER, "hold": HOLD}


class Block:
    def __init__(self, layout, name, ports, exit_side, dummy=False):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.target = self.cell
        self.ports = ports
        self.exit_side = exit_side
        self.dummy = dummy
        self.exits = {}
        self.layer = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {}
        self.row_pins = []
        self.row_stacks = []
        self.stacks = []
        self.channel_base = {}
        self.rows = 0
        self.top = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.target.shapes(self.layer[layer]).insert(db.DBox(x0, y0, x1, y1))

    # Place a kit PCell, one variant for each set of parameters
    def place(self, kind, x, y, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in PCELLS:
            PCELLS[key] = self.layout.create_cell(kind, "SG13_dev", params)
        self.target.insert(db.DCellInstArray(PCELLS[key].cell_index(), db.DTrans(x, y)))

    def pin(self, side, net, x, y):
        self.row_pins.append((side, net, x, y))

    # Draw one MOS with its gate strap
    def mos(self, kind, x, width, length, fingers, drain, gate, source, drains="up"):
        self.place(kind, x, 0.0, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        pitch, gate_start, height, strap = finger(width, length, fingers)

        # Join the fingers above Activ and contact the strap on its left
        strap_right = x + gate_start + (fingers - 1) * pitch + length
        self.box("poly", x - 0.65, strap, strap_right, strap + 0.36)
        self.box("cont", x - 0.58, strap + 0.1, x - 0.42, strap + 0.26)
        self.box("metal1", x - 0.65, strap + 0.03, x - 0.35, strap + 0.33)
        self.pin("up", gate, x - 0.5, strap + 0.18)

        # Send sources down and drains up, or down beside the sources
        for strip in range(fingers + 1):
            strip_x = x + 0.15 + strip * pitch
            if strip % 2:
                self.pin(drains, drain, strip_x, height - 0.1 if drains == "up" else 0.1)
            else:
                self.pin("down", source, strip_x, 0.1)
        return x + fingers * pitch + 0.3, strap + 0.36

    # Draw an rppd upright, one end to each channel
    def resistor(self, x, width, length, end_a, end_b):
        self.place("rppd", x + 0.2, 0.61, w=f"{width:g}u", l=f"{length:g}u", b=0)
        self.pin("down", end_a, x + 0.2 + width / 2, 0.33)
        self.pin("up", end_b, x + 0.2 + width / 2, length + 0.89)
        return x + width + 0.4, length + 1.22

    # Bring both plates of the MIM down to Metal1 through via stacks
    def capacitor(self, x, width, length, top, bottom):
        cap_x, cap_y = x + 0.6, 1.6
        self.place("cmim", cap_x, cap_y, w=f"{width:g}u", l=f"{length:g}u")
        self.box("metal5", cap_x + 1.0, 0.0, cap_x + 2.0, cap_y)
        self.place("via_stack", cap_x + 1.5, 0.45, b_layer="Metal1", t_layer="Metal5")
        self.row_stacks.append((cap_x + 1.5, 0.45))
        self.pin("down", bottom, cap_x + 1.5, 0.45)

        stack_x, stack_y = cap_x + width / 2, cap_y + length + 1.3
        self.box("topmetal1", stack_x - 1.0, cap_y + length - 1.0, stack_x + 1.0, stack_y)
        self.place("via_stack", stack_x, stack_y, b_layer="Metal1", t_layer="TopMetal1")
        self.row_stacks.append((stack_x, stack_y))
        self.pin("up", top, stack_x, stack_y)
        return x + width + 1.2, stack_y + 0.82

    # Place a 1 um tap, because Magic cuts the well off a smaller ntap1
    def tap(self, kind, x, net):
        self.place(kind, x, 0.0, w="1u", l="1u")
        self.pin("down", net, x + 0.5, 0.5)
        return x + 1.0

    # Place a row of devices with taps at its ends and along it
    def row(self, kind, devices, flip=False, offset=0.0, tap_slot=0.0, taps_before=None, gap=DEVICE_GAP,
            drains="up"):
        index = self.rows
        self.rows += 1
        self.target = self.layout.create_cell(f"{self.name}_row{index}")
        self.row_pins = []
        self.row_stacks = []
        tap_kind, supply = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
        if self.dummy:
            devices = [(*device[:3], *[supply] * (len(device) - 3)) for device in devices]
        height = 1.0
        x = self.tap(tap_kind, 0.0, supply) + DEVICE_GAP
        last_tap = 0.0
        for number, device in enumerate(devices):
            if taps_before is None:
                wanted = x + footprint(device) - last_tap > TAP_SPACING
            else:
                wanted = number in taps_before
            # Keep the full device gap on both sides of a tap
            if wanted:
                last_tap = x
                x = max(self.tap(tap_kind, x - gap + DEVICE_GAP, supply) + DEVICE_GAP, x + tap_slot)
            if device[0] == "rppd":
                x, top = self.resistor(x, *device[1:])
            elif device[0] == "cmim":
                x, top = self.capacitor(x, *device[1:])
            else:
                x, top = self.mos(kind, x + 0.65, *device, drains)
            height = max(height, top)
            x += gap
        x = self.tap(tap_kind, x - gap + DEVICE_GAP, supply)
        if kind == "pmos":
            self.box("nwell", -WELL_MARGIN, -WELL_MARGIN, x + WELL_MARGIN, height + WELL_MARGIN)
        row_cell = self.target
        self.target = self.cell
        below = {net for side, net, *_ in self.row_pins if side == "down"}
        up = {net for side, net, *_ in self.row_pins if side == "up"}

        # Mirror the row onto the channel of the row below, so that both share its tracks
        if flip:
            shared = (index - 1, "up")
            nets = {net for net, *_ in self.pins[shared]} | up
            y = self.channel_base[shared] + TRACK_PITCH * max(len(nets) - 1, 1) + 0.9
            self.cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, True, offset, y + height)))
            for side, net, pin_x, pin_y in self.row_pins:
                channel = shared if side == "up" else (index, "up")
                self.pins.setdefault(channel, []).append((net, offset + pin_x, y + height - pin_y))
            self.stacks += [(offset + stack_x, y + height - stack_y) for stack_x, stack_y in self.row_stacks]
            self.channel_base[(index, "up")] = y + height + 0.9
            self.top = y + height + 0.9 + TRACK_PITCH * (len(below) - 1)
            return

        # Stack the row above the previous one, leaving room for its tracks
        y = self.top + 1.2 + TRACK_PITCH * (len(below) - 1) + 0.9
        self.cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(offset, y)))
        for side, net, pin_x, pin_y in self.row_pins:
            self.pins.setdefault((index, side), []).append((net, offset + pin_x, y + pin_y))
        self.stacks += [(offset + stack_x, y + stack_y) for stack_x, stack_y in self.row_stacks]
        self.channel_base[(index, "down")] = y - 0.9
        self.channel_base[(index, "up")] = y + height + 0.6
        self.top = y + height + 0.6 + TRACK_PITCH * (len(up) - 1)

    # Pair the rows of a unit array around shared channels, the upper one half a unit along.
    # Taps take whole unit slots at places mirrored about the middle, so that the two rows' pins
    # stay interleaved and every leg keeps the centroid of its pattern.
    def array(self, kind, rows, unit, gap, drains):
        finger_pitch = finger(*unit, 1)[0]
        pitch = 0.65 + finger_pitch + 0.3 + gap

        # Refuse paired rows whose interleaved gate and drain pads would come too close
        pins = (0.15, 0.8 + finger_pitch) if drains == "up" else (0.15,)
        spacings = [(upper + pitch / 2 - lower) % pitch for upper in pins for lower in pins]
        if len(rows) > 1 and min(min(spacing, pitch - spacing) for spacing in spacings) < PAD_CLEARANCE:
            raise RuntimeError(f"{self.name}: units {unit[1]:g} um long at a {gap:g} um gap need a single row")
        count = len(rows[0])
        runs = -(-count // int((TAP_SPACING - 1.0) // pitch))
        taps = set()
        for run in range(1, runs):
            place = round(run * count / runs)
            taps |= {place, count - place}
        for number, devices in enumerate(rows):
            upper = number % 2 == 1
            self.row(kind, devices, upper, pitch / 2 if upper else 0.0, pitch, taps, gap, drains)

    # Wire every pin to its net's track, and tracks to spines
    def route(self):
        print(f"{self.name}: wiring {sum(map(len, self.pins.values()))} pins in {len(self.pins)} channels")
        tracks = {}
        for channel, pins in self.pins.items():
            order = list(dict.fromkeys(net for net, *_ in pins))
            step = TRACK_PITCH if channel[1] == "up" else -TRACK_PITCH
            for net, x, y in pins:
                track_y = self.channel_base[channel] + step * order.index(net)
                self.box("metal1", x - 0.08, min(y, track_y), x + 0.08, max(y, track_y))
                self.box("metal1", x - 0.15, track_y - 0.15, x + 0.15, track_y + 0.15)
                self.box("via1", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
                span = tracks.setdefault((net, track_y), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)

        nets = {}
        for net, track_y in tracks:
            nets.setdefault(net, []).append(track_y)

        # Keep spines clear of the Metal3 pads in via stacks
        columns = {}
        for stack_x, stack_y in self.stacks:
            nearest = round(stack_x / SPINE_PITCH)
            for column in range(nearest - 2, nearest + 3):
                if abs(SPINE_PITCH * column - stack_x) < 0.75:
                    columns.setdefault(column, []).append((stack_y - 1.0, stack_y + 1.0))

        # Put each spine in the free column nearest the middle of its pins.
        # Ports leaving upwards are placed first and take even columns only, because the cells of the
        # upper gm_core row sit an odd number of columns along and their exits must not meet.
        rising = self.ports if self.exit_side == "up" else []
        exit_y = self.top + EXIT_RISE
        spines = [net for net in nets if len(nets[net]) > 1 or net in rising]
        spine_x = {}
        for net in sorted(spines, key=lambda net: (net not in rising, net not in QUIET_PORTS, min(nets[net]))):
            low, high = min(nets[net]) - 1.0, exit_y if net in rising else max(nets[net]) + 1.0
            ends = [x for (other, _), span in tracks.items() if other == net for x in span]
            home = round(sum(ends) / len(ends) / SPINE_PITCH)
            for step in range(1000):
                column = home + (step + 1) // 2 * (1 if step % 2 else -1)
                if net in rising and column % 2:
                    continue
                if all(high < start or low > end for start, end in columns.get(column, [])):
                    break
            else:
                raise RuntimeError(f"no free spine column for {net}")
            columns.setdefault(column, []).append((low, high))
            spine_x[net] = SPINE_PITCH * column

            # Keep three columns on each side of a filter-node exit empty
            if net in rising and net in QUIET_PORTS:
                for side in (-3, -2, -1, 1, 2, 3):
                    columns.setdefault(column + side, []).append((low, high))
            if net in rising:
                self.exits[net] = (spine_x[net], exit_y)
        print(f"{self.name}: {len(tracks)} tracks, {len(spines)} spines")

        for (net, track_y), (x0, x1) in tracks.items():
            if net in spine_x:
                x = spine_x[net]
                x0, x1 = min(x0, x), max(x1, x)
                self.box("via2", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

            # Run the lowest track of a port out to the left edge
            if self.exit_side == "left" and net in self.ports and track_y == min(nets[net]):
                x0 = EXIT_LEFT + 0.15
                self.exits[net] = (EXIT_LEFT, track_y)

            # Stretch short tracks to the Metal2 minimum area
            if x1 - x0 < 0.3:
                x0, x1 = x0 - 0.15, x1 + 0.15
            self.box("metal2", x0 - 0.15, track_y - 0.15, x1 + 0.15, track_y + 0.15)
        for net, x in spine_x.items():
            high = exit_y if net in rising else max(nets[net]) + 0.15
            self.box("metal3", x - 0.15, min(nets[net]) - 0.15, x + 0.15, high)

        # Label ports on their lowest track
        for net in self.ports:
            track_y = min(nets[net])
            x = spine_x.get(net, tracks[(net, track_y)][0])
            text = db.DText(net, db.DTrans(x, track_y))
            self.cell.shapes(self.layer["metal2_label"]).insert(text)


# Read port lists and the instances of gm_core
def read_netlists(paths):
    ports, instances, inside = {}, {}, None
    for path in paths:
        with open(path) as file:
            text = file.read().replace("\n+", " ")
        for line in text.splitlines():
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1]
                ports[inside] = words[2:]
            elif words[0].lower() == ".ends":
                inside = None
            elif inside == "gm_core" and words[-1] != "cparasitic":
                instances[words[0]] = (words[-1], words[1:-1])
    return ports, instances


# Draw one block from its steps
def draw(layout, name, steps, ports, exit_side, dummy=False):
    print(f"drawing {name}")
    block = Block(layout, name, ports, exit_side, dummy)
    for step, kind, devices, *unit in steps:
        if step == "array":
            block.array(kind, devices, *unit)
        else:
            block.row(kind, devices)
    block.route()
    return block


# Assemble gm_core from the cell array, the bank and the wiring between them
def gm_core(layout, blocks, ports, instances):
    print("drawing gm_core")
    top = layout.create_cell("gm_core")

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # Land an exit on its track, a filter node's on Metal4
    def via2(x, y, net=None):
        box("via3" if net in GM_CORE_SIGNALS else "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Assign every cell of the pattern its instance and nets
    names = {letter: iter(group) for letter, group in GM_CORE_CELLS.items()}
    width = max(block.cell.dbbox().right for block in blocks.values() if block.exit_side == "up")
    pitch = 2 * SPINE_PITCH * math.ceil((width + CELL_SPACING) / (2 * SPINE_PITCH))
    placed = []
    for line_number, line in enumerate(GM_CORE_PATTERN.split()):
        for column, letter in enumerate(line):
            if letter == "D":
                block, nets = blocks["dummy"], {"vdd": "vdd", "vss": "vss"}
            else:
                kind, connections = instances.pop(next(names[letter]))
                block, nets = blocks[kind], dict(zip(ports[kind], connections))
            placed.append((line_number, column * pitch, block, nets))

    # Move each upper cell an odd number of spine columns along, choosing the shift that keeps its
    # exits furthest from the filter-node exits of the cell below. Exits of the two rows cross the
    # channel side by side, so one column apart they would couple the filter nodes.
    def quiet(nets):
        return {port for port, net in nets.items() if port in QUIET_PORTS and net in GM_CORE_SIGNALS}

    columns = len(GM_CORE_PATTERN.split()[0])
    for number in range(columns, len(placed)):
        _, x, block, nets = placed[number]
        _, _, lower, lower_nets = placed[number - columns]
        below = [(lower.exits[port][0], port in quiet(lower_nets)) for port in lower_nets]
        above = [(block.exits[port][0], port in quiet(nets)) for port in nets]

        def crowding(shift):
            return sum(abs(low_x - high_x - shift) < 1.0 for low_x, low_quiet in below
                       for high_x, high_quiet in above if low_quiet or high_quiet)

        shifts = [SPINE_PITCH * odd for odd in (1, -1, 3, -3, 5, -5)]
        placed[number] = (1, x + min(shifts, key=crowding), block, nets)
    bank_kind, bank_connections = instances.pop(GM_CORE_BANK)
    cap_nets = instances.pop(GM_CORE_CAP)[1]
    if instances:
        raise RuntimeError(f"instances not in the pattern: {' '.join(instances)}")

    # Give each net one track in the channel between the two rows.
    # Every signal track lies between two static tracks (supplies and enables) and further from them,
    # and the bias lines are spread between these groups, so that no filter node runs beside another or
    # beside a bias line.
    channel = list(dict.fromkeys(net for *_, nets in placed for net in nets.values()))
    static = [net for net in channel if net in ports["gm_core"] and net not in GM_CORE_SIGNALS]
    signals = [net for net in GM_CORE_SIGNALS if net in channel]
    bias = [net for net in channel if net not in static and net not in signals]
    if len(static) < 2 * len(signals):
        raise RuntimeError("too few static tracks to shield the signal tracks")
    order, share = [], len(bias) / (len(signals) - 1)
    for number, net in enumerate(signals):
        order += [static[2 * number], net, static[2 * number + 1]]
        order += bias[round(number * share):round((number + 1) * share)]
    order += static[2 * len(signals):] + [net for net in bias if net not in order]
    track, y = {}, CHANNEL_MARGIN
    for net, following in zip(order, order[1:] + [None]):
        track[net] = y
        y += SIGNAL_GAP + 0.3 if net in signals or following in signals else CHANNEL_PITCH
    height = track[order[-1]] + CHANNEL_MARGIN
    spans = {net: [] for net in channel}

    # Place the lower row upright and the upper row mirrored, exits facing the channel
    for line_number, x, block, nets in placed:
        exit_y = block.exits["vdd"][1]
        if line_number == 0:
            transform, edge = db.DTrans(x, -exit_y), 0.0
        else:
            transform, edge = db.DTrans(0, True, x, height + exit_y), height
        top.insert(db.DCellInstArray(block.cell.cell_index(), transform))
        for port, net in nets.items():
            exit_x = x + block.exits[port][0]
            box("metal3", exit_x - 0.15, edge, exit_x + 0.15, track[net] + (0.15 if edge == 0 else -0.15))
            via2(exit_x, track[net], net)
            spans[net].append(exit_x)

    # Place the bank beyond a column of buses, its exits clear of the channel
    bank = blocks[bank_kind]
    bank_nets = dict(zip(ports[bank_kind], bank_connections))
    bused = [port for port in ports[bank_kind] if bank_nets[port] in track]
    right = max(x + block.cell.dbbox().right for _, x, block, _ in placed)
    bus_x = {port: right + BUS_MARGIN + SPINE_PITCH * number for number, port in enumerate(bused)}
    bank_x = right + 2 * BUS_MARGIN + SPINE_PITCH * len(bused) - EXIT_LEFT
    middle = height / 2 - bank.cell.dbbox().center().y
    for step in range(1000):
        bank_y = round(middle + (step + 1) // 2 * (0.1 if step % 2 else -0.1), 3)
        if all(not -1.0 < bank_y + bank.exits[port][1] < height + 1.0 for port in bused):
            break
    else:
        raise RuntimeError("no bank position keeps its exits clear of the channel")
    top.insert(db.DCellInstArray(bank.cell.cell_index(), db.DTrans(bank_x, bank_y)))

    # Join each bank output to its track with a bus
    for port, x in bus_x.items():
        exit_x, exit_y = bank_x + bank.exits[port][0], bank_y + bank.exits[port][1]
        net = bank_nets[port]
        box("metal2", x - 0.15, exit_y - 0.15, exit_x + 0.3, exit_y + 0.15)
        via2(x, exit_y)
        box("metal3", x - 0.15, min(exit_y, track[net]) - 0.15, x + 0.15, max(exit_y, track[net]) + 0.15)
        via2(x, track[net])
        spans[net].append(x)

    # Put the n4 MIM over the channel, in the gap after the cap column, its plates taken to their tracks on Metal3.
    # The Metal4 pads of its via stacks must stay off the Metal4 signal tracks.
    cap_x = max(x + block.cell.dbbox().right for number, (_, x, block, _) in enumerate(placed)
                if number % columns == CAP_COLUMN) + 0.2
    gap = min(x + block.cell.dbbox().left for number, (_, x, block, _) in enumerate(placed)
              if number % columns == CAP_COLUMN + 1) - cap_x
    if gap < 3.6:
        raise RuntimeError(f"the gap for the n4 MIM via stacks is {gap:.1f} um")
    middle = height / 2 - CAP_SIZE / 2
    for step in range(1000):
        cap_y = round(middle + (step + 1) // 2 * (0.1 if step % 2 else -0.1), 3)
        pads = (cap_y - 1.15, cap_y + CAP_SIZE + 1.3)
        if all(abs(pad - track[net]) > 1.0 for pad in pads for net in signals):
            break
    else:
        raise RuntimeError("no place for the n4 MIM clear of the signal tracks")
    top.insert(db.DCellInstArray(
        layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIZE:g}u", "l": f"{CAP_SIZE:g}u"}).cell_index(),
        db.DTrans(cap_x, cap_y)))
    plates = [
        (cap_x + 1.5, cap_y - 1.15, "Metal5", cap_nets[1]),
        (cap_x + 2.9, cap_y + CAP_SIZE + 1.3, "TopMetal1", cap_nets[0]),
    ]
    box("metal5", cap_x + 1.0, cap_y - 1.15, cap_x + 2.0, cap_y)
    box("topmetal1", cap_x + 1.9, cap_y + CAP_SIZE - 1.0, cap_x + 3.9, cap_y + CAP_SIZE + 1.3)
    for x, y, layer, net in plates:
        stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": layer})
        top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(x, y)))
        box("metal3", x - 0.15, y, x + 0.15, track[net] + (0.15 if track[net] > y else -0.15))
        via2(x, track[net], net)
        spans[net].append(x)

    # Draw the channel tracks, a lone exit's one as long as the Metal2 minimum area needs
    for net, xs in spans.items():
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 0.6:
            x0, x1 = x0 - 0.15, x1 + 0.15
        box("metal4" if net in GM_CORE_SIGNALS else "metal2", x0, track[net] - 0.15, x1, track[net] + 0.15)
    print(f"gm_core: {len(placed)} cells, {len(channel)} tracks in a {height:.1f} um channel, {len(bused)} buses")

    # Label the ports in the top cell
    labels = {net: (min(xs), track[net]) for net, xs in spans.items()}
    for port, net in bank_nets.items():
        labels.setdefault(net, (bank_x + bank.exits[port][0] + 0.15, bank_y + bank.exits[port][1]))
    for port in ports["gm_core"]:
        layer = "metal4_label" if port in GM_CORE_SIGNALS else "metal2_label"
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(port, db.DTrans(*labels[port])))
    return top


# Write one cell with everything under it
def write(layout, cell, out):
    path = os.path.join(out, f"{cell.name}.gds")
    print(f"writing {path}")
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


# Start an empty layout on the kit's technology, for writing into out
def new_layout(out):
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def main():
    out = globals().get("out", "build/layout")
    layout = new_layout(out)
    ports, instances = read_netlists(NETLISTS)

    # Draw the bank and each cell type on its own
    blocks = {"tune_bank": draw(layout, "tune_bank", TUNE_BANK, ports["tune_bank"], "left")}
    for kind, steps in CELL_TYPES.items():
        blocks[kind] = draw(layout, kind, steps, ports[kind], "up")
    for block in blocks.values():
        write(layout, block.cell, out)
    blocks["dummy"] = draw(layout, "gm_dummy", CELL_TYPES[GM_CORE_DUMMY], ["vdd", "vss"], "up", dummy=True)

    # Drop the block labels, which would name nets inside gm_core
    layout.clear_layer(layout.layer(*LAYERS["metal2_label"]))
    write(layout, gm_core(layout, blocks, ports, instances), out)


if __name__ == "__main__":
    main()
