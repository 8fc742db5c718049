# Output buffer layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gm_core import LAYERS, TRACK_PITCH, array, draw, new_layout, read_netlists, row, write

# Unit devices, um
PAIR_UNIT = (4.0, 1.0)
LOAD_UNIT = (4.0, 0.5)
BIAS_UNIT = (2.0, 2.0)

# Input pair, one unit a letter: A xmp, B xmn
PAIR_PATTERN = "DABBAABBAD"
PAIR_LEGS = {"A": ("first", "inp", "tail"), "B": ("mirror", "inn", "tail")}

# Mirror load: A xmlo, B xmld
LOAD_PATTERN = "DABBAABBAD"
LOAD_LEGS = {"A": ("first", "mirror", "vdd"), "B": ("mirror", "mirror", "vdd")}

# Bias mirror, point-symmetric: M xmdiode, T xmtail, S xmsink.
# The diode has one unit, so a dummy takes its mirrored place.
BIAS_PATTERN = """
DSSTSSTSSD
DSSSTMSSSD
DSSSDTSSSD
DSSTSSTSSD
"""
BIAS_LEGS = {"M": ("bias", "bias", "sdiode"), "T": ("tail", "bias", "stail"), "S": ("out", "bias", "ssink")}

# Remaining devices: name, width, length, fingers, drain, gate, source
SWITCHES = """
xssink            48    0.13  24 ssink         en         vss
xstail            12    0.13  6  stail         en         vss
xsdiode           2     0.13  1  sdiode        en         vss
xsref             2     0.13  1  bias          en         ib
xsbias            0.5   0.13  1  bias          enb        vss
xinvn             0.5   0.13  1  enb           en         vss
"""
# The supply switch is drawn with vdd on its drain strips, so that sout stays below the row
OUTPUT = """
xmout             128   0.5   8  out           first      sout
xsout             48    0.13  24 vdd           enb        sout
xpull             0.5   0.5   1  first         en         vdd
xinvp             1     0.13  1  enb           en         vdd
"""
# Passives: name, width, length, kind, then the nets (the MIM's top plate first)
PASSIVES = """
xcc               21    21    cmim  zero       out
xrz               1     24    rppd  first      zero
"""

STEPS = [
    row("nmos", SWITCHES),
    array("nmos", BIAS_PATTERN, BIAS_LEGS, BIAS_UNIT),
    array("nmos", PAIR_PATTERN, PAIR_LEGS, PAIR_UNIT),
    array("pmos", LOAD_PATTERN, LOAD_LEGS, LOAD_UNIT, supply="vdd", drains="down"),
    row("pmos", OUTPUT),
    row("passive", PASSIVES),
]

# Edge that each port leaves by
PORT_SIDES = {"out": "left", "inn": "left", "inp": "right", "ib": "right", "en": "right", "vdd": "right", "vss": "right"}


# Find each track as the row drawer lays it out
def tracks(block):
    spans = {}
    for channel, pins in block.pins.items():
        order = list(dict.fromkeys(net for net, *_ in pins))
        step = TRACK_PITCH if channel[1] == "up" else -TRACK_PITCH
        for net, x, _ in pins:
            track_y = round(block.channel_base[channel] + step * order.index(net), 4)
            span = spans.setdefault((net, track_y), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
    return spans


def main():
    out = globals().get("out", "build/layout")
    layout = new_layout(out)
    ports, _ = read_netlists(["spice/buffer.spice"])

    # Draw the rows without exits, and drop the drawer's labels
    block = draw(layout, "buffer", STEPS, ports["buffer"], None)
    cell = block.cell
    layers = {name: layout.layer(*LAYERS[name]) for name in ("metal2", "metal2_label")}
    cell.shapes(layers["metal2_label"]).clear()
    edge = cell.dbbox()

    # Run the track of each port that reaches furthest to its side on to the block edge
    spans = tracks(block)
    for port in ports["buffer"]:
        side = PORT_SIDES[port]
        candidates = [(track_y, span) for (net, track_y), span in spans.items() if net == port]
        if side == "left":
            track_y, (x, _) = min(candidates, key=lambda item: item[1][0])
            x0, x1, label_x = edge.left, x, edge.left + 0.15
        else:
            track_y, (_, x) = max(candidates, key=lambda item: item[1][1])
            x0, x1, label_x = x, edge.right, edge.right - 0.15
        cell.shapes(layers["metal2"]).insert(db.DBox(x0, track_y - 0.15, x1, track_y + 0.15))
        cell.shapes(layers["metal2_label"]).insert(db.DText(port, db.DTrans(label_x, track_y)))
        print(f"buffer: {port} on Metal2 at the {side} edge, y = {track_y - edge.bottom:.2f} um")

    # Move the origin to the lower left corner
    cell.transform(db.DTrans(-edge.left, -edge.bottom))
    size = cell.dbbox()
    print(f"buffer: {size.width():.2f} by {size.height():.2f} um")
    write(layout, cell, out)


main()
