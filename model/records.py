#!/usr/bin/env python3
"""Long records on the model."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

MODE_NAMES = {0: "DT", 1: "HP1", 2: "HP2", 3: "BS", 4: "HPZ", 5: "HPZ+", 6: "AP"}
SWEEP = "ac dec 100 5k 20meg"


class RecordError(Exception):
    pass


def run_folders(roots):
    """Run folders of the model bench that hold model cards, by their corner name."""
    folders = {}
    for root in roots:
        for folder in sorted(Path(root).iterdir()):
            if (folder / "model_cards.spice").is_file():
                folders[folder.name] = folder
    if not folders:
        raise RecordError(f"no model cards under {', '.join(map(str, roots))} (make model-records)")
    return folders


def transistor_f0(folder):
    """f0 of the transistors at every code, as the bench printed it."""
    log = (folder / "command.log").read_text()
    found = {int(code): float(value)*1e3 for code, value in
             re.findall(r"^code (\d+): transistors ([\d.]+) kHz", log, re.M)}
    if sorted(found) != list(model_bench.CODES):
        raise RecordError(f"{folder}: the transistors' f0 is missing at some code")
    return found


def simulate(cards, out_dir, name):
    """|K| = v(n3)/v(vin) of the model in every mode at every code."""
    pairs = [(mode, code) for mode in MODE_NAMES for code in model_bench.CODES]
    lines = model_bench.model_deck(cards, pairs, SWEEP)
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {out_dir}/{name}.txt " + " ".join(f"v(n3_{m}_{c})" for m, c in pairs),
              "quit 0", ".endc", ".end"]
    deck = out_dir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    model_bench.run_ngspice(deck, out_dir / f"{name}.log")
    frequency, data = model_bench.read_wrdata(out_dir / f"{name}.txt")
    return np.array(frequency), {pair: np.array(data[f"v(n3_{pair[0]}_{pair[1]})"]) for pair in pairs}


def crossing(frequency, values, level):
    """First frequency, interpolated in log frequency, where values rise through level."""
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(above):
        return None
    k = above[0]
    t = (level - values[k])/(values[k + 1] - values[k])
    return float(frequency[k]*(frequency[k + 1]/frequency[k])**t)


def gain_db(frequency, response, f):
    return float(20*np.log10(abs(np.interp(np.log(f), np.log(frequency), np.abs(response)))))


def figures(frequency, responses, mode, code):
    """The figures that describe one mode at one code, with the HP2 f0 of that code."""
    # Read f0 where the second-order high-pass falls through +90 degrees
    phase = np.degrees(np.unwrap(np.angle(responses[(2, code)])))
    f0 = crossing(frequency, -phase, -90.0)
    if f0 is None:
        raise RecordError(f"no f0 at code {code}")
    response = responses[(mode, code)]
    magnitude = 20*np.log10(np.abs(response))
    row = {"f0_khz": f0/1e3, "pass_db": gain_db(frequency, response, 10*f0)}
    if mode in (3, 4, 5):
        band = (frequency > f0/3) & (frequency < 3*f0)
        k = np.argmin(np.where(band, magnitude, np.inf))
        row["zero_khz"] = float(frequency[k])/1e3
        row["zero_over_f0"] = float(frequency[k])/f0
        row["zero_depth_db"] = row["pass_db"] - float(magnitude[k])
        row["low_db"] = gain_db(frequency, response, f0/20)
    if mode == 6:
        band = (frequency > f0/10) & (frequency < 10*f0)
        row["ripple_db"] = float(magnitude[band].max() - magnitude[band].min())
        row["at_f0_db"] = gain_db(frequency, response, f0) - row["pass_db"]
    if mode == 1:
        corner = crossing(frequency, magnitude - row["pass_db"], -3.0)
        row["corner_khz"] = corner/1e3 if corner else float("nan")
    if mode == 0:
        band = (frequency >= 1e3) & (frequency <= 10*f0)
        row["low_db"] = gain_db(frequency, response, frequency[0])
        row["flat_db"] = float(magnitude[band].max() - magnitude[band].min())
    return row


def write_csv(path, rows, header, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    with open(path, "w", newline="") as handle:
        for line in header + [f"made by: {command}"]:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=keys, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"wrote {path} ({len(rows)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder of the CSV records")
    parser.add_argument("runs", type=Path, nargs="+", help="spec/model folders of signoff sim runs")
    parser.add_argument("--commit", default="unknown")
    args = parser.parse_args(argv)
    work = Path("build/records")
    work.mkdir(parents=True, exist_ok=True)
    command = "make model-records"
    source = (f"model of commit {args.commit}, parameters from the model bench on the extracted "
              "gm_core and the schematic of the other blocks")
    failures = 0

    try:
        folders = run_folders(args.runs)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    mode_rows, f0_rows, curves = [], {code: {"code": code} for code in model_bench.CODES}, {}
    for name, folder in folders.items():
        print(f"model at {name}", flush=True)
        try:
            frequency, responses = simulate((folder / "model_cards.spice").read_text(), work, name)
            transistors = transistor_f0(folder)
        except (RecordError, model_bench.BenchError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            mode_rows.append({"where": name, "status": f"failed: {error}"})
            failures += 1
            continue
        curves[name] = (frequency, responses)
        for code in model_bench.CODES:
            for mode, mode_name in MODE_NAMES.items():
                try:
                    row = figures(frequency, responses, mode, code)
                    status = "ok"
                except RecordError as error:
                    row, status = {}, f"failed: {error}"
                    failures += 1
                mode_rows.append({"where": name, "mode": mode_name, "code": code, "status": status, **row})
            f0_rows[code][f"model_{name}_khz"] = figures(frequency, responses, 2, code)["f0_khz"]
            f0_rows[code][f"transistors_{name}_khz"] = transistors[code]/1e3

    write_csv(args.out / "model_modes.csv", mode_rows,
              ["every mode at every code on the model: |v(n3)/v(vin)|", source], command)
    write_csv(args.out / "model_f0.csv", list(f0_rows.values()),
              ["f0 of the second-order high-pass at every code, model and transistors", source], command)

    # Pilot between codes
    # A tone placed midway (in log frequency) between the notches of two adjacent codes at 27 C
    # keeps that frequency while temperature moves the notches.
    pilot_rows = []
    reference = next((name for name in curves if name == "typ" or name.startswith("typ_temp_27")), None)
    if reference is None:
        print("error: no typical run at 27 C for the pilot record", file=sys.stderr)
        failures += 1
    else:
        frequency, responses = curves[reference]
        f0 = [figures(frequency, responses, 2, code)["f0_khz"]*1e3 for code in model_bench.CODES]
        for code in list(model_bench.CODES)[:-1]:
            pilot = math.sqrt(f0[code]*f0[code + 1])
            row = {"codes": f"{code}-{code + 1}", "pilot_khz": pilot/1e3}
            for name, (freq, resp) in curves.items():
                passband = [gain_db(freq, resp[(3, c)], 10*f0[c]) for c in (code, code + 1)]
                stop = [gain_db(freq, resp[(3, c)], pilot) for c in (code, code + 1)]
                row[f"rejection_{name}_db"] = max(p - s for p, s in zip(passband, stop))
            pilot_rows.append(row)
        write_csv(args.out / "model_pilot.csv", pilot_rows,
                  ["band-stop rejection of a fixed pilot between two adjacent codes, at the better "
                   "of the two codes", f"pilot placed from the {reference} run", source], command)

    print(f"{failures} failed records")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
