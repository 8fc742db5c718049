# doorway_biquad layout

import os
import re
import sys
import klayout.db as db

# Block drawings
BLOCKS = {
    "gm_core": "build/layout/gm_core.gds",
    "filter_caps": "build/layout/filter_caps.gds",
    "c2_lead": "build/layout/c2_lead.gds",
    "buffer": "build/layout/buffer.gds",
    "mode_decoder": "build/flow/results/ihp-sg13g2/mode_decoder/base/6_final.gds",
}

# Placement in gm_core's frame, um
CAPS_GAP = 26.0
LEFT_BLOCK_GAP = 12.0
DECODER_GAP = 30.0
DECODER_BELOW = 5.0
BLOCK_EXIT = 3.4

# Wires, um
WIRE = 0.4
TRACK = 0.3
PIN_WIRE = 0.2
SUPPLY = 2.0
GAP_PITCH = 1.2
GAP_START = -3.0
BANK_COLUMNS = [638.2 + 1.2 * step for step in range(13)]
JOG_START = -21.0
JOG_PITCH = 0.8
SUPPLY_X = {"vdd": -16.0, "vss": -19.0}
SUPPLY_PAD = 1.0
CURRENT_RAIL = 1.8
WIRE_PITCH = 1.2
RISER = {"ibuf": 1.0, "bias_en": 2.2, "ilead": 4.6}

# Inner corners of the decoder's power ring (TopMetal1), from its own origin
DECODER_RING = {"vdd": (134.96, 8.9), "vss": (127.96, 15.9)}
VDD_RAIL = 8.9
VSS_RAIL = 15.9

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
LAYERS = {
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}
LABEL_LAYERS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5", 126: "topmetal1",
                134: "topmetal2"}

# Decoder outputs that gm_core takes in its channel, and those it takes at the bank edge
CHANNEL_NETS = ["ota_en0", "ota_en1", "ota_en2", "vga_seg0", "vga_seg1", "vga_seg2", "vga_load", "dt_keep"]
BANK_NETS = ["bias_en", "ota2_keep", "w0", "w1", "w2", "w3", "w4", "w5", "w6"]
DECODER_NAMES = {f"word{bit}": f"w{bit}" for bit in range(7)}

# Filter nodes from gm_core to filter_caps, in channel order
FILTER_NODES = ["n3", "vcm", "n1", "n2"]

# Pins of the IP and the block port that each sits on
PINS = {
    "vin": ("filter_caps", "n1"), "vout": ("buffer", "out"), "vcm": ("filter_caps", "vcm"),
    "iref": ("gm_core", "iref"), "en": ("mode_decoder", "en"), "mode2": ("mode_decoder", "mode2"),
    "mode1": ("mode_decoder", "mode1"), "mode0": ("mode_decoder", "mode0"),
    "code3": ("mode_decoder", "code3"), "code2": ("mode_decoder", "code2"),
    "code1": ("mode_decoder", "code1"), "code0": ("mode_decoder", "code0"),
}


# Stop with an error
# KLayout ends a script that raises SystemExit with status 0, so exit explicitly.
def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Top:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("doorway_biquad")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.blocks = {}
        self.ports = {}
        self.obstacles = {}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # Copy a block drawing in, keeping its port labels aside
    def load(self, name, path):
        if not os.path.exists(path):
            fail(f"no drawing of {name} at {path}")
        source = db.Layout()
        source.read(path)
        source_top = source.cell(name)
        if source_top is None:
            fail(f"{path} has no cell {name}")
        ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25:
                continue
            for shape in source_top.shapes(index).each():
                if shape.is_text():
                    net = re.sub(r"\[(\d+)\]", r"\1", shape.text_string).lower()
                    net = DECODER_NAMES.get(net, net) if name == "mode_decoder" else net
                    ports[net] = (LABEL_LAYERS[info.layer], shape.dtext.x, shape.dtext.y)
            source.clear_layer(index)
        cell = self.layout.create_cell(name)
        cell.copy_tree(source_top)
        self.blocks[name] = {"cell": cell, "ports": ports, "box": cell.dbbox()}
        print(f"{name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, {len(ports)} ports")

    # Place a block with its lower left corner at (x, y)
    def place(self, name, x, y):
        block = self.blocks[name]
        shift = db.DTrans(x - block["box"].left, y - block["box"].bottom)
        self.cell.insert(db.DCellInstArray(block["cell"].cell_index(), shift))
        block["box"] = block["box"].transformed(shift)
        self.ports[name] = {net: (layer, shift * db.DPoint(px, py)) for net, (layer, px, py) in block["ports"].items()}
        for layer in ("metal2", "metal3", "metal4", "metal5"):
            region = db.Region(block["cell"].begin_shapes_rec(self.layer[layer]))
            region.transform(shift.to_itype(self.layout.dbu))
            self.obstacles.setdefault(layer, db.Region()).insert(region)

    def port(self, block, net):
        if net not in self.ports[block]:
            fail(f"{block} has no port label {net}")
        layer, point = self.ports[block][net]
        return layer, point.x, point.y

    # Refuse a new shape that comes near any block's metal on its layer, other than the metal at a port
    def clear(self, layer, x0, y0, x1, y1, space=0.25, port=None):
        dbu = self.layout.dbu
        probe = db.Region(db.DBox(min(x0, x1) - space, min(y0, y1) - space, max(x0, x1) + space,
                                 max(y0, y1) + space).to_itype(dbu))
        metal = self.obstacles[layer]
        if port is not None:
            x, y = port
            metal = metal - metal.interacting(db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(dbu)))
        return (metal & probe).is_empty()

    # Draw a straight wire between two points on one layer
    def segment(self, layer, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # Draw a path of straight wires through points
    def path(self, layer, points, width=WIRE):
        points = [(round(x, 3), round(y, 3)) for x, y in points]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise RuntimeError(f"bent segment {points}")
            self.segment(layer, x0, y0, x1, y1, width)

    # Stack vias between two metals, with a pad on every metal
    def stack(self, x, y, low, high, size=WIRE):
        first, last = sorted((METALS.index(low), METALS.index(high)))
        pitch = 0.48
        cuts = max(1, int((size - 0.1) // pitch) + (1 if size >= 0.48 else 0))
        offsets = [(index - (cuts - 1) / 2) * pitch for index in range(cuts)]
        for level in range(first, last + 1):
            self.box(METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            if level < last:
                for dx in offsets:
                    for dy in offsets:
                        self.box(f"via{level + 1}", x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    # Run a port's track on from its label to a new end, refusing any other metal on the way
    def extend(self, layer, x, y, end):
        if not self.clear(layer, x, y, end, y, TRACK / 2 + 0.22, (x, y)):
            fail(f"the {layer} track at ({x:.2f}, {y:.2f}) cannot run on to x = {end:.2f}")
        self.segment(layer, x, y, end, y, TRACK)

    # Run a decoder output east on its pin's layer to a column, and on up or down it on Metal5
    def pin_to_column(self, layer, pin_x, pin_y, column, end_y):
        self.path(layer, [(pin_x, pin_y), (column, pin_y)], PIN_WIRE)
        self.stack(column, pin_y, layer, "metal5")
        self.path("metal5", [(column, pin_y), (column, end_y)])

    # Rise on Metal5 from (x, y) on layer to the height of a block's port, and run into it
    def rise_to(self, block, port, x, y, layer):
        port_layer, port_x, port_y = self.port(block, port)
        self.stack(x, y, layer, "metal5")
        self.path("metal5", [(x, y), (x, port_y)])
        self.stack(x, port_y, "metal5", port_layer)
        self.path(port_layer, [(x, port_y), (port_x, port_y)])

    # Drop from TopMetal1 to Metal5 with the kit's via stack
    def via_top(self, x, y):
        key = "via_top"
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell("via_stack", "SG13_dev", {
                "b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
        self.cell.insert(db.DCellInstArray(self.pcells[key].cell_index(), db.DTrans(db.DVector(x, y))))
        self.box("metal5", x - SUPPLY / 2, y - SUPPLY / 2, x + SUPPLY / 2, y + SUPPLY / 2)

    def label(self, name, layer, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))


def main():
    out = globals().get("out", "build/layout")
    top = Top()
    for name, path in BLOCKS.items():
        top.load(name, path)

    # Place gm_core at the origin and the other blocks to its left
    core = top.blocks["gm_core"]["box"]
    top.place("gm_core", core.left, core.bottom)
    caps_box = top.blocks["filter_caps"]["box"]
    _, _, caps_n3 = top.blocks["filter_caps"]["ports"]["n3"]
    _, _, core_n3 = top.blocks["gm_core"]["ports"]["n3"]
    caps_x = core.left - CAPS_GAP - caps_box.width()
    caps_y = core_n3 - (caps_n3 - caps_box.bottom)
    top.place("filter_caps", caps_x, caps_y)
    caps = top.blocks["filter_caps"]["box"]

    # Hang the lead under C2's bottom-plate exit, and the buffer under the lead on gm_core's side
    lead_box = top.blocks["c2_lead"]["box"]
    _, caps_bottom_x, _ = top.port("filter_caps", "c2_bottom")
    _, lead_port_x, _ = top.blocks["c2_lead"]["ports"]["bottom"]
    top.place("c2_lead", caps_bottom_x - (lead_port_x - lead_box.left), caps.bottom - LEFT_BLOCK_GAP - lead_box.height())
    lead = top.blocks["c2_lead"]["box"]
    buffer_box = top.blocks["buffer"]["box"]
    top.place("buffer", caps.right - buffer_box.width(), lead.bottom - LEFT_BLOCK_GAP - buffer_box.height())
    buffer = top.blocks["buffer"]["box"]

    # Put the decoder below gm_core, under the wires that run west from the bank
    decoder_box = top.blocks["mode_decoder"]["box"]
    top.place("mode_decoder", core.left - DECODER_GAP - decoder_box.width(),
              core.bottom - DECODER_BELOW - decoder_box.height())
    decoder = top.blocks["mode_decoder"]["box"]
    print(f"placed: filter_caps at {caps}, c2_lead at {lead}, buffer at {buffer}, decoder at {decoder}")

    # Filter nodes from the channel to filter_caps
    for number, net in enumerate(FILTER_NODES):
        _, core_x, core_y = top.port("gm_core", net)
        _, caps_x, caps_y = top.port("filter_caps", net)
        top.extend("metal4", core_x, core_y, core.left)
        if abs(caps_y - core_y) < 0.01:
            top.path("metal4", [(core.left, core_y), (caps_x, caps_y)])
        else:
            jog = core.left + JOG_START + JOG_PITCH * number
            top.path("metal4", [(core.left, core_y), (jog, core_y), (jog, caps_y), (caps_x, caps_y)])

    # Carry n3 on to the buffer input
    _, core_x, core_y = top.port("gm_core", "n3")
    layer, buffer_x, buffer_y = top.port("buffer", "inp")
    jog = core.left + JOG_START - JOG_PITCH
    top.path("metal4", [(jog, core_y), (jog, buffer_y), (buffer_x, buffer_y)])
    top.stack(buffer_x, buffer_y, layer, "metal4")

    # Join C2's bottom plate to the lead
    layer, caps_x, caps_y = top.port("filter_caps", "c2_bottom")
    lead_layer, lead_x, lead_y = top.port("c2_lead", "bottom")
    middle = (caps_y + lead_y) / 2
    top.stack(caps_x, caps_y, layer, "metal4")
    top.stack(lead_x, lead_y, lead_layer, "metal4")
    top.path("metal4", [(caps_x, caps_y), (caps_x, middle), (lead_x, middle), (lead_x, lead_y)])

    # Close the buffer's follower loop
    layer, out_x, out_y = top.port("buffer", "out")
    _, inn_x, inn_y = top.port("buffer", "inn")
    loop_x = buffer.left - 2.0
    top.path(layer, [(out_x, out_y), (loop_x, out_y), (loop_x, inn_y), (inn_x, inn_y)])

    # Bring the supplies down two spines in the gap beside gm_core
    spine_bottom = {"vss": decoder.bottom + VSS_RAIL, "vdd": decoder.bottom + VDD_RAIL}
    for net, spine in SUPPLY_X.items():
        _, core_x, core_y = top.port("gm_core", net)
        top.extend("metal2", core_x, core_y, spine)
        top.stack(spine, core_y, "metal2", "metal5", SUPPLY_PAD)
        top.path("metal5", [(spine, core_y), (spine, spine_bottom[net])], SUPPLY)

    # Feed the decoder from the inner corners of its ring
    for net, (ring_x, ring_y) in DECODER_RING.items():
        x, y = decoder.left + ring_x, decoder.bottom + ring_y
        top.via_top(x, y)
        top.path("metal5", [(x, y), (SUPPLY_X[net], y)], SUPPLY)

    # Join the supply ports of the other blocks to the spines
    for block, net in [("filter_caps", "vss"), ("c2_lead", "vss"), ("buffer", "vss"), ("buffer", "vdd")]:
        layer, x, y = top.port(block, net)
        box = top.blocks[block]["box"]
        if abs(y - box.bottom) < 1.0:
            turn_x, turn_y = x, box.bottom - BLOCK_EXIT
        else:
            turn_x, turn_y = box.right + BLOCK_EXIT, y
        top.path(layer, [(x, y), (turn_x, turn_y)])
        top.stack(turn_x, turn_y, layer, "metal3")
        top.path("metal3", [(turn_x, turn_y), (SUPPLY_X[net], turn_y)])
        top.stack(SUPPLY_X[net], turn_y, "metal3", "metal5")

    # Decoder outputs that gm_core takes in its channel, up the gap beside gm_core
    decoder_ports = {net: top.port("mode_decoder", net) for net in CHANNEL_NETS + BANK_NETS}
    for number, net in enumerate(CHANNEL_NETS):
        _, core_x, core_y = top.port("gm_core", net)
        layer, pin_x, pin_y = decoder_ports[net]
        column = GAP_START - GAP_PITCH * number
        top.extend("metal2", core_x, core_y, column)
        top.pin_to_column(layer, pin_x, pin_y, column, core_y)
        top.stack(column, core_y, "metal5", "metal2")

    # Bank inputs and outputs, each on a free column between the cell array and the bank
    columns = iter(BANK_COLUMNS)
    bank = {}
    for net in BANK_NETS + ["ibuf", "ilead", "iref"]:
        _, core_x, core_y = top.port("gm_core", net)
        for column in columns:
            if (top.clear("metal2", column, core_y, core_x, core_y, TRACK / 2 + 0.22, (core_x, core_y))
                    and top.clear("metal3", column, core_y, column, core_y, WIRE / 2 + 0.22)
                    and top.clear("metal4", column, core_y, column, core_y, WIRE / 2 + 0.22)
                    and top.clear("metal5", column, decoder.bottom, column, core_y, WIRE / 2 + 0.22)):
                break
        else:
            fail(f"no free column for {net} beside the bank")
        top.extend("metal2", core_x, core_y, column)
        top.stack(column, core_y, "metal2", "metal5")
        bank[net] = (column, core_y)

    # Decoder outputs to the bank, under gm_core
    for net in BANK_NETS:
        column, core_y = bank[net]
        layer, pin_x, pin_y = decoder_ports[net]
        top.pin_to_column(layer, pin_x, pin_y, column, core_y)

    # Bank currents to the buffer and the lead, west above the decoder
    for number, (net, block, port) in enumerate([("ibuf", "buffer", "ib"), ("ilead", "c2_lead", "ilead")]):
        column, core_y = bank[net]
        level = core.bottom - CURRENT_RAIL - WIRE_PITCH * number
        riser = top.blocks[block]["box"].right + RISER[net]
        top.path("metal5", [(column, core_y), (column, level)])
        top.stack(column, level, "metal5", "metal3")
        top.path("metal3", [(column, level), (riser, level)])
        top.rise_to(block, port, riser, level, "metal3")

    # The buffer's enable from bias_en
    layer, _, pin_y = decoder_ports["bias_en"]
    top.rise_to("buffer", "en", buffer.right + RISER["bias_en"], pin_y, layer)

    # iref straight down to the pin
    column, core_y = bank["iref"]
    top.path("metal5", [(column, core_y), (column, decoder.bottom)])
    top.label("iref", "metal5", column, decoder.bottom)

    # Label the pins
    for pin, (block, net) in PINS.items():
        if pin == "iref":
            continue
        layer, x, y = top.port(block, net)
        top.label(pin, layer, x, y)
    for net in SUPPLY_X:
        top.label(net, "metal5", SUPPLY_X[net], spine_bottom[net])

    print("doorway_biquad: wiring drawn")
    top.cell.transform(db.DTrans(-top.cell.dbbox().left, -top.cell.dbbox().bottom))
    path = os.path.join(out, "doorway_biquad.gds")
    top.layout.write(path)
    print(f"writing {path}")


if __name__ == "__main__":
    main()
