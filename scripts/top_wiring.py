#!/usr/bin/env python3
"""Top-level wiring on the filter nodes."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WHOLE = "build/spice/pex/doorway_biquad.spice"
BLOCKS = {block: f"build/spice/pex/{block}.spice" for block in ("gm_core", "filter_caps", "buffer")}

# Each filter node: its net in the whole cell, and its ports in the blocks
NODES = {
    "n1": ("vin", [("gm_core", "n1"), ("filter_caps", "n1")]),
    "n2": ("xfilter_n2", [("gm_core", "n2"), ("filter_caps", "n2")]),
    "n3": ("n3", [("gm_core", "n3"), ("filter_caps", "n3"), ("buffer", "inp")]),
    "n4": ("xfilter_n4", [("gm_core", "n4")]),
}
NUMBER = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")


class WiringError(Exception):
    pass


def capacitance(path):
    """Every net's capacitance in an extracted netlist, coupling included."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][:1] not in "Cc":
            continue
        if len(fields) < 4 or not NUMBER.match(fields[3]):
            raise WiringError(f"{path}:{number}: unreadable capacitor")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + float(fields[3])
    return totals


def top_wiring(whole, blocks):
    """Capacitance that the top level adds to each filter node, in F."""
    whole = capacitance(whole)
    blocks = {name: capacitance(path) for name, path in blocks.items()}
    added = {}
    for node, (net, ports) in NODES.items():
        if net not in whole:
            raise WiringError(f"{node} ({net}) has no capacitance in the whole cell")
        inside = 0.0
        for block, port in ports:
            if port not in blocks[block]:
                raise WiringError(f"{node} ({block} {port}) has no capacitance in {block}")
            inside += blocks[block][port]
        added[node] = whole[net] - inside
    return added


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", default=os.environ.get("SIGNOFF_NETLIST", WHOLE),
                        help="the whole cell's netlist, by default the one that signoff supplies")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PATH",
                        help="a block's netlist in place of the built one")
    args = parser.parse_args(argv)
    blocks = {name: ROOT / path for name, path in BLOCKS.items()}
    for item in args.block:
        name, _, path = item.partition("=")
        if name not in BLOCKS or not path:
            print(f"error: unknown block setting {item}", file=sys.stderr)
            return 1
        blocks[name] = Path(path)
    try:
        print(f"reading the whole cell from {args.whole}")
        added = top_wiring(ROOT / args.whole, blocks)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for node, farads in added.items():
        print(f"{node}_ff = {farads*1e15:.2f}")
    worst = max(added, key=lambda node: added[node])
    print(f"worst node: {worst}")
    print(f"max_ff = {added[worst]*1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
