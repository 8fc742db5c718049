# C2 lead layout

import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gm_core import LAYERS, array, draw, new_layout, write

# Unit finger, width and length in um
UNIT = (2.0, 1.0)

# Replica (R, 2 units) and triode device (T, 44 units), point-symmetric about the centre, D a dummy
PATTERN = """
DTTTTTTTTTTTRTTTTTTTTTTTD
DTTTTTTTTTTTRTTTTTTTTTTTD
"""
LEGS = {"R": ("ilead", "ilead", "vss"), "T": ("inner", "ilead", "vss")}

# Fixed resistor, um
RESISTOR = (4.0, 18.0)
RESISTOR_GAP = 2.0
EDGE_MARGIN = 1.0
RISE = 1.0

# The rppd PCell centres its heads 0.28 um beyond the body and draws 0.2 um beside and 0.61 um beyond it
HEAD_OFFSET = 0.28
OUTLINE_SIDE = 0.2
OUTLINE_END = 0.61


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# Put a row of Via1 cuts along a resistor head, under a Metal2 bar
def head_vias(cell, x0, x1, y):
    box(cell, "metal2", x0, y - 0.15, x1, y + 0.15)
    x = x0 + 0.3
    while x + 0.3 <= x1:
        box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        x += 0.6


def label(cell, layer, net, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DText(net, db.DTrans(x, y)))


def main():
    out = globals().get("out", "build/layout")
    layout = new_layout(out)
    top = layout.create_cell("c2_lead")

    # Draw the array with its tracks leaving to the left, then mirror it so that they leave to the right
    pair = draw(layout, "c2_lead_pair", [array("nmos", PATTERN, LEGS, UNIT, drains="down")],
                ["inner", "ilead", "vss"], "left")
    layout.clear_layer(layout.layer(*LAYERS["metal2_label"]))
    bounds = pair.cell.dbbox()
    shift_x, shift_y = bounds.right, -bounds.bottom
    top.insert(db.DCellInstArray(pair.cell.cell_index(), db.DTrans(db.DTrans.M90, shift_x, shift_y)))
    exits = {net: (shift_x - x, shift_y + y) for net, (x, y) in pair.exits.items()}
    array_right = shift_x - bounds.left

    # Place the resistor beside the array, its lower head on the inner track
    width, length = RESISTOR
    resistor_x = array_right + RESISTOR_GAP + OUTLINE_SIDE
    resistor_y = exits["inner"][1] + HEAD_OFFSET
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(resistor_x, resistor_y)))
    head_x0, head_x1 = resistor_x + 0.02, resistor_x + width - 0.02

    # Join inner to the lower head
    box(top, "metal2", exits["inner"][0] - 0.15, exits["inner"][1] - 0.15, head_x0, exits["inner"][1] + 0.15)
    head_vias(top, head_x0, head_x1, exits["inner"][1])

    # Take bottom from the upper head straight up to the top edge
    upper_y = resistor_y + length + HEAD_OFFSET
    head_vias(top, head_x0, head_x1, upper_y)
    top_edge = max(pair.cell.dbbox().height(), resistor_y + length + OUTLINE_END) + RISE
    bottom_x = resistor_x + width / 2
    box(top, "metal2", bottom_x - 0.5, upper_y - 0.15, bottom_x + 0.5, top_edge)
    label(top, "metal2_label", "bottom", bottom_x, top_edge - 0.15)

    # Run ilead and vss on past the resistor to the right edge
    right_edge = resistor_x + width + OUTLINE_SIDE + EDGE_MARGIN
    for net in ("ilead", "vss"):
        x, y = exits[net]
        box(top, "metal2", x - 0.15, y - 0.15, right_edge, y + 0.15)
        label(top, "metal2_label", net, right_edge - 0.15, y)

    bounds = top.dbbox()
    print(f"c2_lead: {bounds.width():.2f} by {bounds.height():.2f} um, lower left at {bounds.left:.2f}, {bounds.bottom:.2f}")
    for net, (x, y) in exits.items():
        print(f"c2_lead: {net} track at y = {y:.2f}")
    write(layout, top, out)


main()
