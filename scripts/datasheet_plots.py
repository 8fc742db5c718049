"""The datasheet's records and plots.

    python3 scripts/datasheet_plots.py responses RUN CSV --commit HASH   every mode's response, from bench responses
    python3 scripts/datasheet_plots.py notch SPEC CSV --run WORDS        notch position of every Monte Carlo sample
    python3 scripts/datasheet_plots.py plot RECORDS OUT                  the PNG plots, from the CSV records
    python3 scripts/datasheet_plots.py waves RUN PNG --run WORDS         input and output of bench function
"""

import argparse
import csv
import re
import sys
from pathlib import Path

MODE_NAMES = {0: "DT", 1: "HP1", 2: "HP2", 3: "BS", 4: "HPZ", 5: "HPZ+", 6: "AP"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SAMPLE = re.compile(r"^([a-z_]+?)_code_(\d+)(?:\.0)?_sample_(\d+)$")
NOTCH = re.compile(rf"^\s*notch_error_pct\s*=\s*({NUMBER})\s*$", re.MULTILINE)


# The function bench reads its tones from 20 us on, after the enable edge and the settling
SETTLED = 20e-6


class PlotError(Exception):
    pass


def read_columns(path, header, least, scale):
    """Three columns that wrdata wrote with one scale and vector names, the scale rising."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != header:
        raise PlotError(f"{path}: not the columns {', '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise PlotError(f"{path}:{number}: unreadable line")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} points")
    values = [row[0] for row in rows]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise PlotError(f"{path}: the {scale} do not rise")
    return rows


def read_response(path):
    """Frequency, gain and phase of one mode."""
    return read_columns(path, ["frequency", "gain_db", "phase_deg"], 10, "frequencies")


def collect_responses(run, out, commit):
    """Every mode's gain on one frequency grid, as one CSV."""
    responses = {mode: read_response(Path(run) / f"responses_{mode}") for mode in MODE_NAMES}
    grid = [row[0] for row in responses[0]]
    for mode, rows in responses.items():
        if [row[0] for row in rows] != grid:
            raise PlotError(f"{run}: mode {MODE_NAMES[mode]} is on another frequency grid")
    with open(out, "w", newline="") as handle:
        handle.write("# gain from vin to vout of every mode at code 8, typ, 27 C, 2 pF load\n")
        handle.write(f"# bench responses on the extraction of the whole drawn cell, commit {commit}\n")
        handle.write("# made by: make responses (scripts/datasheet_plots.py responses)\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{MODE_NAMES[mode]}_db" for mode in MODE_NAMES])
        for index, frequency in enumerate(grid):
            writer.writerow([f"{frequency:.6g}"] + [f"{responses[mode][index][1]:.5f}" for mode in MODE_NAMES])
    return len(grid)


def collect_notch(spec, out, run_words):
    """Notch position against f0 of every Monte Carlo sample of bench notch, by corner."""
    folder = Path(spec) / "notch"
    samples = []
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        found = NOTCH.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} readings of notch_error_pct")
        samples.append((match[1], int(match[2]), int(match[3]), float(found[0])))
    if not samples:
        raise PlotError(f"{folder}: no Monte Carlo samples")
    samples.sort()
    with open(out, "w", newline="") as handle:
        handle.write("# notch position against f0 of each Monte Carlo sample, bench notch\n")
        handle.write(f"# {run_words}\n")
        handle.write("# made by: scripts/datasheet_plots.py notch\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "sample", "notch_error_pct"])
        for corner, code, sample, value in samples:
            writer.writerow([corner, code, sample, f"{value:.5f}"])
    return len(samples)


def read_records(path):
    """Rows of a CSV record, after its comment lines."""
    if not Path(path).is_file():
        raise PlotError(f"{path}: no record")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def number(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: no number in {key}") from None


def plot(records, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records, out = Path(records), Path(out)
    size = (6.4, 3.6)

    # Every mode's response
    path = records / "responses_typ.csv"
    rows = read_records(path)
    frequency = [number(row, "frequency_hz", path) for row in rows]
    figure, axes = plt.subplots(figsize=size)
    for name in MODE_NAMES.values():
        axes.semilogx(frequency, [number(row, f"{name}_db", path) for row in rows], label=name)
    axes.set_ylim(-60, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout/vin (dB)")
    axes.set_title("Every mode at code 8, typ, 27 C (extracted gm_core)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=4, fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "responses.png", dpi=90)
    plt.close(figure)

    # f0 against code over the corners
    path = records / "model_f0.csv"
    rows = read_records(path)
    codes = [int(number(row, "code", path)) for row in rows]
    figure, axes = plt.subplots(figsize=size)
    for key in rows[0]:
        if key.startswith("transistors_"):
            where = key[len("transistors_"):-len("_khz")].replace("_temp_", " ").replace(".0", " C")
            axes.plot(codes, [number(row, key, path) for row in rows], marker="o", markersize=3, label=where)
    axes.set_xlabel("code")
    axes.set_ylabel("f0 (kHz)")
    axes.set_title("f0 against code (transistors, extracted gm_core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "f0_code.png", dpi=90)
    plt.close(figure)

    # Notch position of the Monte Carlo samples
    path = records / "notch_position_samples.csv"
    rows = read_records(path)
    groups = sorted({(row["corner"], int(number(row, "code", path))) for row in rows})
    figure, axes = plt.subplots(figsize=size)
    axes.hist([[number(row, "notch_error_pct", path) for row in rows if (row["corner"], int(row["code"])) == group]
               for group in groups], bins=12, label=[f"{corner}, code {code}" for corner, code in groups])
    axes.set_xlabel("notch position against f0 (%)")
    axes.set_ylabel("samples")
    axes.set_title("Notch position, Monte Carlo at codes 0 and 8 (extracted gm_core)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "notch_position.png", dpi=90)
    plt.close(figure)

    # HD3 against swing
    path = records / "input_range.csv"
    rows = read_records(path)
    figure, axes = plt.subplots(figsize=size)
    for where in sorted({row["where"] for row in rows}):
        for color, mode, key, label in (("C0", "HP2", "hd3_dbc", "HD3, HP2 at 4 f0"),
                                        ("C1", "AP", "harmonic_dbc", "largest, AP at f0"),
                                        ("C2", "HPZ+", "harmonic_dbc", "largest, HPZ+ at f0/8")):
            points = sorted((number(row, "swing_mvpp", path), number(row, key, path)) for row in rows
                            if row["where"] == where and row["mode"] == mode)
            axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                      color=color, linestyle="-" if where == "typ" else "--", label=f"{label}, {where}")
    axes.axhline(-40, color="grey", linewidth=0.8)
    axes.set_xlabel("swing at the source (mVpp)")
    axes.set_ylabel("harmonic of vout (dBc)")
    axes.set_title("Distortion at code 8 (extracted gm_core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "distortion.png", dpi=90)
    plt.close(figure)


def read_waves(path):
    """Time, input and output of the band-stop run."""
    return read_columns(path, ["time", "v(sig)", "v(vout)"], 100, "times")


def plot_waves(run, out, run_words):
    """Input and output of the band-stop run, each about its own mean."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [row for row in read_waves(Path(run) / "function_waves.txt") if row[0] >= SETTLED]
    if len(rows) < 100:
        raise PlotError(f"{run}: {len(rows)} points after {SETTLED*1e6:g} us")
    times = [row[0]*1e6 for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for axis, column, name in ((axes[0], 1, "input (vin source)"), (axes[1], 2, "output (vout)")):
        values = [row[column] for row in rows]
        middle = sum(values[len(values)//2:])/len(values[len(values)//2:])
        axis.plot(times, [(value - middle)*1e3 for value in values], linewidth=0.7)
        axis.set_ylabel(f"{name}, mV")
        axis.grid(True, alpha=0.3)
    axes[1].set_xlabel("time, us")
    axes[0].set_title(f"Band-stop at code 8: pilot at the notch and a tone a decade below, after {SETTLED*1e6:g} us\n"
                      f"{run_words}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    responses = commands.add_parser("responses")
    responses.add_argument("run")
    responses.add_argument("csv")
    responses.add_argument("--commit", required=True)
    notch = commands.add_parser("notch")
    notch.add_argument("spec")
    notch.add_argument("csv")
    notch.add_argument("--run", required=True, help="the run that made the samples, in words")
    plots = commands.add_parser("plot")
    plots.add_argument("records")
    plots.add_argument("out")
    waves = commands.add_parser("waves")
    waves.add_argument("run")
    waves.add_argument("png")
    waves.add_argument("--run", dest="words", required=True, help="the run that made the waveforms, in words")
    args = parser.parse_args(argv)
    try:
        if args.command == "responses":
            print(f"{collect_responses(args.run, args.csv, args.commit)} frequencies written")
        elif args.command == "notch":
            print(f"{collect_notch(args.spec, args.csv, args.run)} samples written")
        elif args.command == "waves":
            print(f"{plot_waves(args.run, args.png, args.words)} points drawn in {args.png}")
        else:
            plot(args.records, args.out)
            print(f"plots written to {args.out}")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
