# filter_caps layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gm_core import LAYERS, new_layout, write  # noqa: E402

# Unit capacitor, um
GRID = 0.005
UNIT = 25.765
PLATE_MARGIN = 0.6
TOP_INSET = 0.28

# A 1.64 um TopMetal1 strip fits in the middle of this gap, 1.64 um from the top plates on both sides
GAP = 4.64
PITCH = UNIT + GAP

# Wiring, um
BRIDGE = 2.0
STRIP = 1.64
TAB = 1.0
WIRE = 0.3
EXIT_INSET = 3.0
ARRAY_Y = 36.0
JOIN_Y = 33.0

# Port heights on the right edge, spaced as the filter-node tracks of the gm_core channel
PORT_Y = {"n3": 3.4, "vcm": 10.2, "n1": 23.2, "n2": 30.0}

# Unit grid, top line drawn at the top: C1 (A) as a plus inside C2 (B), a ring of dummies (D)
# and the vcm decoupling (V) beside the array
PATTERN = """
DDDDDDD.
DBBABBD.
DBAAABD.
DBBABBDV
DDDDDDDV
"""

# Top and bottom plate of each letter
PLATES = {"A": ("n3", "n1"), "B": ("n2", "c2_bottom"), "D": ("vss", "vss"), "V": ("vcm", "vss")}

# Exits below units of grid row 1: net, column, end of the unit, plate
CORE_EXITS = """
c2_bottom 2 left bottom
n3 3 left top
n1 3 right bottom
c2_bottom 4 right bottom
n2 5 right top
"""

# The two halves of C2 join on TopMetal1 in the gap above the plus: net, grid row, first and last column
TOP_JOIN = ("n2", 3, 2, 4)


def main():
    out = globals().get("out", "build/layout")
    layout = new_layout(out)
    top = layout.create_cell("filter_caps")
    pcells = {}

    # Draw a box on the 5 nm grid, because half and quarter units fall off it
    def box(name, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(value / GRID) * GRID for value in (x0, y0, x1, y1))
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(kind, x, y, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(kind, "SG13_dev", params)
        top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(x, y)))

    def stack(x, y, bottom, upper):
        place("via_stack", x, y, b_layer=bottom, t_layer=upper)

    # Place the units, the bottom line of the pattern at grid row 0
    lines = PATTERN.split()
    rows = len(lines)
    grid = {}
    for line_number, line in enumerate(lines):
        for column, letter in enumerate(line):
            if letter == ".":
                continue
            row = rows - 1 - line_number
            x, y = PLATE_MARGIN + column * PITCH, ARRAY_Y + row * PITCH
            place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
            grid[column, row] = (x, y, *PLATES[letter])
    print(f"filter_caps: {len(grid)} units, " + ", ".join(
        f"{letter} {sum(line.count(letter) for line in lines)}" for letter in PLATES))

    # Bridge every pair of neighbours whose plates share a net, the bottom plates a quarter along the edge
    for (column, row), (x, y, upper, lower) in grid.items():
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour not in grid:
                continue
            _, _, other_upper, other_lower = grid[neighbour]
            across = neighbour[0] > column
            for same, layer, inset, along in ((upper == other_upper, "topmetal1", TOP_INSET, UNIT / 2),
                                              (lower == other_lower, "metal5", -PLATE_MARGIN, UNIT / 4)):
                if not same:
                    continue
                if across:
                    box(layer, x + UNIT - inset - 0.5, y + along - BRIDGE / 2, x + PITCH + inset + 0.5, y + along + BRIDGE / 2)
                else:
                    box(layer, x + along - BRIDGE / 2, y + UNIT - inset - 0.5, x + along + BRIDGE / 2, y + PITCH + inset + 0.5)

    # Join the halves of C2 along the gap above the plus, clear of the C1 top plate
    net, row, first, last = TOP_JOIN
    strip_y = ARRAY_Y + row * PITCH + UNIT + GAP / 2
    left_x = grid[first, row][0] + UNIT - TOP_INSET - STRIP / 2 - 0.1
    right_x = grid[last, row][0] + TOP_INSET + STRIP / 2 + 0.1
    for column, tab_x in ((first, left_x), (last, right_x)):
        if grid[column, row][2] != net:
            raise RuntimeError(f"unit {column},{row} is not on {net}")
        box("topmetal1", tab_x - STRIP / 2, strip_y, tab_x + STRIP / 2, strip_y - GAP / 2 - 1.0)
    box("topmetal1", left_x - STRIP / 2, strip_y - STRIP / 2, right_x + STRIP / 2, strip_y + STRIP / 2)

    # Bring each core exit down to Metal4 in the gap below its unit and on to the next column gap
    descents = {}
    exit_y = ARRAY_Y + PITCH - GAP / 2
    for line in CORE_EXITS.strip().splitlines():
        net, column, end, plate = line.split()
        x, y, upper, lower = grid[int(column), 1]
        if net != (upper if plate == "top" else lower):
            raise RuntimeError(f"the exit of {net} is not on its plate")
        if end == "left":
            exit_x, gap_x = x + EXIT_INSET, x - GAP / 2
        else:
            exit_x, gap_x = x + UNIT - EXIT_INSET, x + UNIT + GAP / 2
        if plate == "top":
            box("topmetal1", exit_x - STRIP / 2, exit_y, exit_x + STRIP / 2, y + 1.0)
            stack(exit_x, exit_y, "Metal4", "TopMetal1")
        else:
            box("metal5", exit_x - TAB / 2, exit_y, exit_x + TAB / 2, y)
            stack(exit_x, exit_y, "Metal4", "Metal5")
        box("metal4", exit_x, exit_y - WIRE / 2, gap_x, exit_y + WIRE / 2)
        descents.setdefault(net, []).append(gap_x)

    # Take the descents down the column gaps of the dummy row to the ports and the C2 join
    right = max(x for x, *_ in grid.values()) + UNIT + PLATE_MARGIN
    ports = {}
    for net, (gap_x, *others) in descents.items():
        if net == "c2_bottom":
            box("metal4", gap_x - WIRE / 2, 0.0, gap_x + WIRE / 2, exit_y + WIRE / 2)
            ports[net] = (gap_x, WIRE / 2)
            for other_x in others:
                box("metal4", other_x - WIRE / 2, JOIN_Y - WIRE / 2, other_x + WIRE / 2, exit_y + WIRE / 2)
                box("metal2", gap_x, JOIN_Y - WIRE / 2, other_x, JOIN_Y + WIRE / 2)
                for stack_x in (gap_x, other_x):
                    stack(stack_x, JOIN_Y, "Metal2", "Metal4")
        else:
            port_y = PORT_Y[net]
            box("metal4", gap_x - WIRE / 2, port_y - WIRE / 2, gap_x + WIRE / 2, exit_y + WIRE / 2)
            box("metal4", gap_x - WIRE / 2, port_y - WIRE / 2, right, port_y + WIRE / 2)
            ports[net] = (right - WIRE / 2, port_y)

    # Bring vcm down from below its lower unit on Metal3, across the n1 and n2 wires
    vcm_x, vcm_y, *_ = min((unit for unit in grid.values() if unit[2] == "vcm"), key=lambda unit: unit[1])
    tap_x, tap_y = vcm_x + UNIT - EXIT_INSET, ARRAY_Y - GAP / 2
    box("topmetal1", tap_x - STRIP / 2, tap_y, tap_x + STRIP / 2, vcm_y + 1.0)
    stack(tap_x, tap_y, "Metal3", "TopMetal1")
    box("metal3", tap_x - WIRE / 2, PORT_Y["vcm"], tap_x + WIRE / 2, tap_y)
    stack(tap_x, PORT_Y["vcm"], "Metal3", "Metal4")
    box("metal4", tap_x, PORT_Y["vcm"] - WIRE / 2, right, PORT_Y["vcm"] + WIRE / 2)
    ports["vcm"] = (right - WIRE / 2, PORT_Y["vcm"])

    # Tie both plates of the dummy ring to vss below its lower left unit, which also gives the vss port
    tie_x, tie_y = grid[0, 0][0] + EXIT_INSET, ARRAY_Y - GAP / 2
    box("topmetal1", tie_x - STRIP / 2, tie_y, tie_x + STRIP / 2, ARRAY_Y + 1.0)
    box("metal5", tie_x - TAB / 2, tie_y, tie_x + TAB / 2, ARRAY_Y)
    stack(tie_x, tie_y, "Metal4", "TopMetal1")
    box("metal4", tie_x - WIRE / 2, 0.0, tie_x + WIRE / 2, tie_y)
    ports["vss"] = (tie_x, WIRE / 2)

    # Label the ports at the block edge
    for net, (x, y) in ports.items():
        top.shapes(layout.layer(*LAYERS["metal4_label"])).insert(db.DText(net, db.DTrans(x, y)))
    size = top.dbbox()
    print(f"filter_caps: {size.width():.2f} by {size.height():.2f} um, origin {size.left:.2f}, {size.bottom:.2f}")
    write(layout, top, out)


if __name__ == "__main__":
    main()
