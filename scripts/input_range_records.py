"""Input range of every mode, from the runs of bench input_range in make input-range.

Reads each run's log, writes every figure of every run to a CSV, and writes the datasheet's
table of the input range: for each mode and corner, the largest swing at the source at which the
largest harmonic of vout (HD2 to HD5) stays at or below -40 dBc.

    python3 scripts/input_range_records.py RUNS CSV RST --commit HASH
"""

import argparse
import math
import re
import sys
from pathlib import Path

MODE_NAMES = {0: "DT", 1: "HP1", 2: "HP2", 3: "BS", 4: "HPZ", 5: "HPZ+", 6: "AP"}
TONES = {0: "f0", 1: "4 f0", 2: "4 f0", 3: "f0/8", 4: "4 f0", 5: "f0/8", 6: "f0"}
FIGURES = ["play_mode", "swing_mvpp", "f0_khz", "tone_khz", "gain_db", "hd2_dbc", "hd3_dbc", "harmonic_dbc",
           "tail_margin_mv", "buffer_margin_mv", "n2_swing_mvpp", "n3_swing_mvpp", "n4_swing_mvpp"]
LIMIT_DBC = -40.0
VALUE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"^(\w+?)_play_mode_\d+(\.\d+)?_swing_\w+$")


class RecordError(Exception):
    pass


def read_run(log):
    """The figures that one run printed; every figure must be there, once, as a number."""
    if not log.is_file():
        raise RecordError(f"{log}: no log")
    text = log.read_text(errors="replace")
    if re.search(r"^error:", text, re.MULTILINE):
        raise RecordError(f"{log}: the bench reported an error")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in FIGURES:
            name = match[1].lower()
            try:
                value = float(match[2])
            except ValueError:
                raise RecordError(f"{log}: {name} is not a number: {match[2]}") from None
            if name in found and found[name] != value:
                raise RecordError(f"{log}: {name} printed twice")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}")
    if int(found["play_mode"]) not in MODE_NAMES or found["play_mode"] != int(found["play_mode"]):
        raise RecordError(f"{log}: play_mode {found['play_mode']} is not a mode")
    return found


def read_runs(folder):
    """Every run under the bench's folder, keyed by where, mode and swing."""
    runs = {}
    folders = sorted(p for p in Path(folder).iterdir() if p.is_dir()) if Path(folder).is_dir() else []
    if not folders:
        raise RecordError(f"{folder}: no runs")
    for run in folders:
        match = FOLDER.match(run.name)
        if not match:
            raise RecordError(f"{run}: not a run of the input-range sweep")
        found = read_run(run / "run.log")
        runs[(match[1], int(found["play_mode"]), found["swing_mvpp"])] = found
    return runs


def input_range(points, limit=LIMIT_DBC):
    """Largest swing at which the harmonic stays at or below the limit, from (swing, dBc) points.

    Between two swings the harmonic is taken as linear in dB against the swing in dB. Returns
    (swing, kind), kind being "within" (interpolated), "above" (met at the largest swing) or
    "below" (missed at the smallest).
    """
    points = sorted(points)
    if len(points) < 2:
        raise RecordError("fewer than two swings")
    if points[0][1] > limit:
        return points[0][0], "below"
    for (s1, h1), (s2, h2) in zip(points, points[1:]):
        if h1 <= limit < h2:
            x1, x2 = math.log10(s1), math.log10(s2)
            return 10**(x1 + (limit - h1)*(x2 - x1)/(h2 - h1)), "within"
        if h2 > limit:
            return s1, "within"
    return points[-1][0], "above"


def range_text(swing, kind):
    if kind == "above":
        return f">= {swing:.0f}"
    if kind == "below":
        return f"< {swing:.0f}"
    return f"{swing:.0f}"


def write_csv(path, runs, header):
    lines = [f"# {line}" for line in header]
    lines.append("where,mode," + ",".join(FIGURES[1:]))
    for (where, mode, swing), found in sorted(runs.items()):
        lines.append(",".join([where, MODE_NAMES[mode]] + [f"{found[name]:.6g}" for name in FIGURES[1:]]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_rst(path, runs, header):
    wheres = sorted({where for where, _, _ in runs})
    modes = sorted({mode for _, mode, _ in runs})
    top = max(swing for _, _, swing in runs)
    columns = ["Mode", "Tone"]
    for where in wheres:
        columns += [f"Input range at {where} (mVpp)", f"Largest harmonic at {top:.0f} mVpp, {where} (dBc)",
                    f"Least buffer margin at {top:.0f} mVpp, {where} (mV)"]
    lines = [f".. {line}" for line in header] + ["", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(columns))
    for mode in modes:
        cells = [MODE_NAMES[mode], TONES[mode]]
        for where in wheres:
            points = [(swing, found["harmonic_dbc"]) for (w, m, swing), found in runs.items()
                      if w == where and m == mode]
            at_top = runs.get((where, mode, top))
            if at_top is None:
                raise RecordError(f"no run of {MODE_NAMES[mode]} at {where} and {top:.0f} mVpp")
            cells += [range_text(*input_range(points)), f"{at_top['harmonic_dbc']:.1f}",
                      f"{at_top['buffer_margin_mv']:.0f}"]
        lines.append("   * - " + "\n     - ".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("csv")
    parser.add_argument("rst")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.runs)
        header = ["input range of every mode: bench input_range at code 8, harmonics of vout to the fifth",
                  f"schematic of the decoder, buffer and C2 lead, extracted gm_core, commit {args.commit}",
                  "made by: make input-range (scripts/input_range_records.py)"]
        write_csv(args.csv, runs, header)
        write_rst(args.rst, runs, header[:2] + [f"generated by scripts/input_range_records.py from make input-range; "
                                                f"input range is the swing at the source for {LIMIT_DBC:.0f} dBc"])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(runs)} runs read")
    return 0


if __name__ == "__main__":
    sys.exit(main())
