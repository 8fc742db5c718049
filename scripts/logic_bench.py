#!/usr/bin/env python3
"""Decoder logic bench."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
BENCHES = {"failures": "benches/mode_decoder_tb.sv", "unknown_outputs": "benches/mode_decoder_reset_tb.sv"}
NETLISTS = {"rtl": "the RTL", "gates": "the gate-level netlist"}
TIMEOUT = 300


class BenchError(Exception):
    pass


def figure(text, name):
    """The one count that a testbench prints as 'name = N'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run(command, log):
    """Run one tool, keep its output in a log, and fail on a non-zero exit."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s")
    output = done.stdout + done.stderr
    log.write_text(" ".join(str(part) for part in command) + "\n" + output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log})\n{tail}")
    return done.stdout


def gate_netlist(netlist, work):
    """Write the mapped decoder as Verilog for Icarus."""
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run make decoder first")
    gates = work / "mode_decoder_gates.v"
    run(["yosys", "-q", "-p", f"read_json {netlist}; write_verilog -noattr {gates}"], work / "gates.log")
    return gates


def simulate(label, design, bench, name, table, work):
    """Compile one testbench on one netlist, run it and return its count."""
    stem = f"{Path(bench).stem}_{label}"
    image = work / f"{stem}.vvp"
    run(["iverilog", "-g2012", "-I", "rtl", "-o", image, bench, *design], work / f"{stem}.compile.log")
    output = run(["vvp", "-n", image, f"+table={table}"], work / f"{stem}.log")
    for line in output.splitlines():
        if line.startswith(("mismatch", "unknown output")):
            print(f"  {label}: {line}")
    return figure(output, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/rtl/mode_decoder.json", help="mapped decoder from make decoder")
    parser.add_argument("--table", default="rtl/code_table.svh", help="code table that the bench reads the words from")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()

    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        # Build the two netlists
        print("writing the gate-level netlist", flush=True)
        designs = {
            "rtl": ["rtl/mode_decoder.sv"],
            "gates": [gate_netlist(ROOT / args.netlist, work), CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
        }

        # Run both testbenches on both netlists
        totals = {}
        for name, bench in BENCHES.items():
            totals[name] = 0
            for label, design in designs.items():
                print(f"running {Path(bench).name} on {NETLISTS[label]}", flush=True)
                count = simulate(label, design, bench, name, args.table, work)
                print(f"  {count} {name.replace('_', ' ')} on {NETLISTS[label]}", flush=True)
                totals[name] += count
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, total in totals.items():
        print(f"{name} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
