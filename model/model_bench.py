#!/usr/bin/env python3
"""Model parameters and f0 against the transistors."""

import argparse
import cmath
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/doorway_biquad.osdi"
FIXTURE = ROOT / "benches/fixture.inc"
CODES = range(16)
VCM = 0.6
IREF = 2e-6
MODES = {"dt": 0, "hp1": 1, "hp2": 2, "bs": 3, "hpz": 4, "hpzp": 5, "ap": 6}

# Output load of the buffer: 2 pF and the estimated output wiring
BUFFER_LOAD = "2.05p"

# Block benches
# One gm_core runs in each mode, with a port on every filter node and on the buffer and the C2
# lead. An S-parameter analysis gives the whole nodal admittance from one operating point, which
# costs far more than the small-signal solves.
RUN_MODES = ("ap", "hpz", "hpzp", "dt", "hp1")
# Direct transfer turns OTA1 to OTA3 and the VGA off and runs the keeper at a fixed current, so
# the code reaches it only through the bank: at typical on the extracted core, Cp3 in DT moves by
# 4.4% (17 fF against C1 of 5 pF) and the keeper's lag by 2.6% from code 0 to 15, and gk not at
# all. Its run is taken once, at code 8, for every code.
ONCE_MODES = ("dt",)
ONCE_CODE = 8
NODES = ("n1", "n2", "n3", "n4")
PORTS = NODES + ("buf_in", "buf_out", "lead_bottom")
PORT_BIAS = {"lead_bottom": "0"}
PORT_Z0 = "1k"
ENTRIES = tuple(f"y_{i}_{j}" for i in range(1, 5) for j in range(1, 5)) + (
    "y_5_5", "y_5_6", "y_6_5", "y_6_6", "y_7_7")

# filter_caps in a deck of its own
# Keep it out of the block deck, because the cost of ngspice's S-parameter analysis grows about
# tenfold with every port beyond seven. A sweep of resistors alone took 0.23 s on 7 ports, 1.5 s
# on 8, 14 s on 9 and over 100 s on 10.
CAP_NODES = {"n1": "caps_n1", "n2": "caps_n2", "n3": "caps_n3", "bottom": "caps_bottom"}
CAP_PORTS = {name: number for number, name in enumerate(CAP_NODES, start=1)}
CAP_BIAS = {"n1": VCM, "n2": VCM, "n3": VCM, "bottom": 0}
CAP_ENTRIES = tuple(f"y_{i}_{j}" for i in CAP_PORTS.values() for j in CAP_PORTS.values())
CAP_FREQUENCY = 1e6
CAP_RECIPROCITY = 1e-3
CAP_ROUNDING = 1e-4
CONTROL_PINS = ("bias_en", "ota_en2", "ota_en1", "ota_en0", "ota2_keep", "dt_keep", "vga_load",
                "vga_seg2", "vga_seg1", "vga_seg0", "w6", "w5", "w4", "w3", "w2", "w1", "w0")
SWEEP = "sp dec 5 20k 5.1meg"
BLOCKS = ("gm_core", "filter_caps", "c2_lead", "buffer", "mode_decoder")
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BUFFER_FREQUENCY = 4.5e6


class BenchError(Exception):
    pass


# Deck text

def run_file(out_dir, code, mode):
    return f"{out_dir}/blocks_code{code}_{mode}.txt"


def run_modes(code, codes):
    """The modes run at a code: every mode at the codes asked for, and the once-only modes at ONCE_CODE."""
    return [mode for mode in RUN_MODES
            if (code in codes and mode not in ONCE_MODES) or (code == ONCE_CODE and mode in ONCE_MODES)]


def block_deck(header, netlists, out_dir, vdd, codes=CODES):
    pins = " ".join(CONTROL_PINS)
    lines = ["* Model block benches", f".include {header}", *[f".include {path}" for path in netlists], "",
             f".param vcm={VCM}", "vdd vdd 0 {vdd}", "vvcm vcm 0 {vcm}",
             "vmode2 mode2 0 0", "vmode1 mode1 0 0", "vmode0 mode0 0 0",
             "vcode3 code3 0 0", "vcode2 code2 0 0", "vcode1 code1 0 0", "vcode0 code0 0 0",
             f"xdecoder vdd mode2 mode1 mode0 code3 code2 code1 code0 {pins} vdd 0 mode_decoder",
             f"iiref vdd iref dc {IREF:g}", "", "* Ports"]
    for number, port in enumerate(PORTS, start=1):
        bias = PORT_BIAS.get(port, "{vcm}")
        lines.append(f"vport{number} {port} 0 dc {bias} ac 1 portnum {number} z0 {PORT_Z0}")
    lines += ["", f"xcore n1 n2 n3 n4 vcm iref ibuf ilead {pins} vdd 0 gm_core",
              "xbuffer buf_in buf_out buf_out ibuf bias_en vdd 0 buffer",
              f"cbuf_load buf_out 0 {BUFFER_LOAD}",
              "xlead lead_bottom ilead 0 c2_lead", ""]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in sorted(set(codes) | {ONCE_CODE}):
        lines += [f"alter vcode{k} dc = {((code >> k) & 1)*vdd:g}" for k in range(4)]
        for mode in run_modes(code, codes):
            lines += [f"alter vmode{k} dc = {((MODES[mode] >> k) & 1)*vdd:g}" for k in range(3)]
            lines += [SWEEP, f"wrdata {run_file(out_dir, code, mode)} " + " ".join(ENTRIES), "destroy all"]
        lines.append(f'echo "block benches done at code {code}"')
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def caps_file(out_dir):
    return f"{out_dir}/caps.txt"


def caps_deck(header, netlists, out_dir):
    lines = ["* filter_caps admittance", f".include {header}", *[f".include {path}" for path in netlists], "",
             f"vvcm vcm 0 {VCM}", "", "* Ports"]
    for name, number in CAP_PORTS.items():
        node, bias = CAP_NODES[name], CAP_BIAS[name]
        lines.append(f"vport{number} {node} 0 dc {bias} ac 1 portnum {number} z0 {PORT_Z0}")
    lines += ["", "xcaps " + " ".join(CAP_NODES.values()) + " vcm 0 filter_caps", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", SWEEP,
              f"wrdata {caps_file(out_dir)} " + " ".join(CAP_ENTRIES), "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_netlists(paths, pdk_root=None):
    """The block netlists and the kit's standard cells, each block defined once."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    files = [ROOT / path for path in paths] + [Path(pdk_root) / STDCELL_SPICE]
    defined = []
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        defined += [name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)]
    for block in BLOCKS:
        if defined.count(block) != 1:
            raise BenchError(f"{block} is defined {defined.count(block)} times in the block netlists")
    return [str(path) for path in files]


def flatten(path, defined, seen=None):
    """Inline a deck's includes, dropping files that define a cell the netlist supplies."""
    seen = seen if seen is not None else set()
    text = path.read_text()
    if set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)) & defined:
        return ""
    out = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if target not in seen:
                seen.add(target)
                out.append(flatten(target, defined, seen))
            continue
        out.append(line)
    return "\n".join(out)


def transistor_deck(header, netlist, codes=CODES):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = ["* f0 of the transistors at every code", f".include {header}", f".include {netlist}",
             flatten(FIXTURE, defined), "",
             ".param mode=2 code=0", "vdd vdd 0 {vdd}", "vsig sig 0 dc {vcm} ac 1", "rsig sig vin 1k",
             ".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alter vcode{k}_level dc = {(code >> k) & 1}" for k in range(4)]
        lines += ["ac dec 40 60k 3meg",
                  "let phase_deg = 180/pi*cph(v(xdut.n3)/v(vin))",
                  f"meas ac f0_code{code} when phase_deg=90",
                  f'echo "transistor_f0 {code} $&f0_code{code}"']
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_deck(cards, modes_codes, sweep="ac dec 40 60k 3meg"):
    """Model instances for (mode, code) pairs, each on its own input and output nodes."""
    lines = ["* Model", cards, f"vvcm vcm 0 {VCM}", f"vsig vin 0 dc {VCM} ac 1"]
    for mode, code in modes_codes:
        lines.append(f"nmodel_{mode}_{code} vin out_{mode}_{code} vcm n3_{mode}_{code} "
                     f"doorway_biquad_code{code} mode={mode}")
        lines.append(f"cload_{mode}_{code} out_{mode}_{code} 0 {BUFFER_LOAD}")
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", sweep]
    return lines


def model_f0_deck(cards, codes=CODES):
    lines = model_deck(cards, [(MODES["hp2"], code) for code in codes])
    for code in codes:
        lines += [f"let phase_deg = 180/pi*cph(v(n3_2_{code})/v(vin))",
                  f"meas ac f0_code{code} when phase_deg=90",
                  f'echo "model_f0 {code} $&f0_code{code}"']
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading results

def read_wrdata(path):
    """Complex vectors of a wrdata file written with one scale column and names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 3 or names[0] != "frequency" or (len(names) - 1) % 2:
        raise BenchError(f"{path}: unexpected header")
    vectors = names[1::2]
    if names[2::2] != vectors:
        raise BenchError(f"{path}: a vector lacks its imaginary column")
    frequency, data = [], {name: [] for name in vectors}
    for row in rows[1:]:
        if not row.strip():
            continue
        try:
            values = [float(v) for v in row.split()]
        except ValueError as error:
            raise BenchError(f"{path}: unreadable row") from error
        if len(values) != len(names):
            raise BenchError(f"{path}: row of {len(values)} columns, expected {len(names)}")
        frequency.append(values[0])
        for k, name in enumerate(vectors):
            data[name].append(complex(values[1 + 2*k], values[2 + 2*k]))
    if len(frequency) < 2 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BenchError(f"{path}: frequencies missing or not rising")
    return frequency, data


def at(frequency, values, f):
    """A complex vector at f, interpolated in log frequency on magnitude and phase."""
    if not frequency[0] <= f <= frequency[-1]:
        raise BenchError(f"{f:.4g} Hz lies outside the sweep")
    for k in range(len(frequency) - 1):
        if frequency[k] <= f <= frequency[k + 1]:
            break
    t = math.log(f/frequency[k])/math.log(frequency[k + 1]/frequency[k])
    a, b = values[k], values[k + 1]
    if a == 0 or b == 0:
        raise BenchError("zero in a vector that is read as a ratio")
    phase_b = cmath.phase(a) + cmath.phase(b/a)
    magnitude = math.exp((1 - t)*math.log(abs(a)) + t*math.log(abs(b)))
    return cmath.rect(magnitude, (1 - t)*cmath.phase(a) + t*phase_b)


def transconductance(y, f):
    """gm and tau of gm/(1 + j w tau) that give the admittance y at f exactly."""
    if y.real <= 0:
        raise BenchError(f"transconductance of the wrong sign ({y.real:.4g} S)")
    tau = -math.tan(cmath.phase(y))/(2*math.pi*f)
    return abs(y)*math.hypot(1, 2*math.pi*f*tau), tau


def node(y_low, y_f0, f):
    """Conductance at low frequency and capacitance at f of a node admittance."""
    return y_low.real, y_f0.imag/(2*math.pi*f)


def capacitance(frequency, values, f):
    """Capacitance Im(y)/w of an admittance vector at f, interpolated in log frequency."""
    if not frequency[0] <= f <= frequency[-1]:
        raise BenchError(f"{f:.4g} Hz lies outside the sweep")
    k = max(k for k in range(len(frequency) - 1) if frequency[k] <= f)
    t = math.log(f/frequency[k])/math.log(frequency[k + 1]/frequency[k])
    low, high = (values[n].imag/(2*math.pi*frequency[n]) for n in (k, k + 1))
    return (1 - t)*low + t*high


def capacitors(frequency, data):
    """C1, C2 and the capacitance from each node of filter_caps to ground, from its admittance."""
    def c(a, b):
        name = f"y_{CAP_PORTS[a]}_{CAP_PORTS[b]}"
        if name not in data:
            raise BenchError(f"filter_caps: {name} missing")
        value = capacitance(frequency, data[name], CAP_FREQUENCY)
        if not math.isfinite(value):
            raise BenchError(f"filter_caps: {name} is not a number")
        return value

    # Read each capacitor both ways across it
    found = {}
    for name, (top, bottom) in (("c1", ("n3", "n1")), ("c2", ("n2", "bottom"))):
        forward, reverse = -c(top, bottom), -c(bottom, top)
        if forward <= 0:
            raise BenchError(f"filter_caps: {name} of the wrong sign")
        if abs(forward - reverse) > CAP_RECIPROCITY*forward:
            raise BenchError(f"filter_caps: {name} is {forward:.4g} F one way, {reverse:.4g} F the other")
        found[name] = forward

    # Sum each row for the node's capacitance to ground
    # vcm and vss are both AC ground in the deck. A small negative sum is rounding and is read as
    # none, because the model refuses a negative capacitance.
    for node in CAP_PORTS:
        shunt = sum(c(node, other) for other in CAP_PORTS)
        if shunt < -CAP_ROUNDING*found["c2"]:
            raise BenchError(f"filter_caps: {shunt:.4g} F from {node} to ground")
        found[f"shunt_{node}"] = max(shunt, 0.0)
    return found


def fit_code(runs):
    """Model parameters at one code from the nodal admittances of each mode's run."""
    def y(mode, i, j, f):
        frequency, data = runs[mode]
        name = f"y_{i}_{j}"
        if name not in data:
            raise BenchError(f"{mode} run: {name} missing")
        return at(frequency, data[name], f)

    frequency, _ = runs["hpz"]
    low = frequency[0]
    p = {}

    # Capacitors
    if "caps" not in runs:
        raise BenchError("the admittance of filter_caps is missing")
    caps = capacitors(*runs["caps"])
    p["c1"], p["c2"] = caps["c1"], caps["c2"]

    # Estimate f0 from low-frequency gm, then read every lag there
    gm1_low = -y("hpz", 3, 2, low).real
    gm2_low = y("hpz", 2, 3, low).real
    if gm1_low <= 0 or gm2_low <= 0:
        raise BenchError("gm1 or gm2 of the wrong sign at low frequency")
    f0 = math.sqrt(gm1_low*gm2_low/(p["c1"]*p["c2"]))/(2*math.pi)
    p["f0_estimate"] = f0

    # OTA1, gm1 (v2 - v3) into n3
    p["gm1"], p["tau1"] = transconductance(-y("hpz", 3, 2, f0), f0)

    # OTA2, gm2 (v4 - v3) into n2, from the difference of its two inputs
    y23, y24 = y("hpz", 2, 3, f0), y("hpz", 2, 4, f0)
    p["gm2"], p["tau2"] = transconductance((y23 - y24)/2, f0)
    p["gm2_input_mismatch"] = 2*abs(y23 + y24)/abs(y23 - y24)
    p["gm2_keep"], p["tau2_keep"] = transconductance(-y("hp1", 2, 4, f0), f0)

    # OTA3, gm3 (vcm - v1), and the direct-transfer keeper, gk (v1 - v3), into n3
    p["gm3"], p["tau3"] = transconductance(y("ap", 3, 1, f0), f0)
    p["gk"], p["tauk"] = transconductance(-y("dt", 3, 1, f0), f0)

    # n3: its own admittance less the transconductance that reads it
    for suffix, mode, column in (("", "hpz", 2), ("_ap", "ap", 2), ("_dt", "dt", 1)):
        p[f"g3{suffix}"], p[f"cp3{suffix}"] = node(y(mode, 3, 3, low) + y(mode, 3, column, low),
                                                   y(mode, 3, 3, f0) + y(mode, 3, column, f0), f0)

    # n2
    p["g2"], p["cp2"] = node(y("hpz", 2, 2, low), y("hpz", 2, 2, f0), f0)
    p["g2_keep"], _ = node(y("hp1", 2, 2, low), y("hp1", 2, 2, f0), f0)

    # Add the capacitance of filter_caps to ground on each node
    p["cp1"], p["cbottom"] = caps["shunt_n1"], caps["shunt_bottom"]
    p["cp2"] += caps["shunt_n2"]
    for suffix in ("", "_ap", "_dt"):
        p[f"cp3{suffix}"] += caps["shunt_n3"]

    # VGA settings, as v(n4)/v(n1) with n4 free
    for key, mode in (("half", "hpz"), ("one", "ap"), ("two", "hpzp")):
        gain = -y(mode, 4, 1, f0)/y(mode, 4, 4, f0)
        p[f"a_{key}"], p[f"tau_{key}"] = transconductance(gain, f0)

    # C2 lead, as the resistance in series with C2
    p["rlead"] = (1/y("ap", 7, 7, f0)).real

    # Buffer, with its output free
    def buffer_input(f):
        return y("ap", 5, 5, f) - y("ap", 5, 6, f)*y("ap", 6, 5, f)/y("ap", 6, 6, f)

    def buffer_gain(f):
        return -y("ap", 6, 5, f)/y("ap", 6, 6, f)

    p["cbuf"] = buffer_input(f0).imag/(2*math.pi*f0)
    p["buf_gain"] = buffer_gain(low).real
    p["buf_tau"] = max(-math.tan(cmath.phase(buffer_gain(BUFFER_FREQUENCY)))/(2*math.pi*BUFFER_FREQUENCY), 0.0)
    return p


MODEL_KEYS = ("c1", "c2", "cp1", "cbottom", "rlead", "cp3", "g3", "cp3_ap", "g3_ap", "cp3_dt", "g3_dt",
              "cp2", "g2", "g2_keep", "gm1", "tau1", "gm2", "tau2", "gm2_keep", "tau2_keep", "gm3", "tau3",
              "gk", "tauk", "a_half", "tau_half", "a_one", "tau_one", "a_two", "tau_two", "cbuf", "buf_gain",
              "buf_tau")


def model_cards(parameters):
    lines = []
    for code, p in sorted(parameters.items()):
        values = " ".join(f"{key}={p[key]:.6g}" for key in MODEL_KEYS)
        lines.append(f".model doorway_biquad_code{code} doorway_biquad {values}")
    return "\n".join(lines)


def read_echoed(log, label, codes=CODES):
    """Values echoed as 'label code value', one for each code."""
    found = {}
    for match in re.finditer(rf"^{label} (\d+) (\S+)\s*$", log, re.M):
        code, text = int(match.group(1)), match.group(2)
        try:
            value = float(text)
        except ValueError as error:
            raise BenchError(f"{label} at code {code} is not a number: {text}") from error
        found[code] = value
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"{label} missing at codes {missing}")
    return found


def f0_error_pct(model, transistors):
    """Largest f0 difference of the model from the transistors, in percent, with its code."""
    errors = {code: 100*(model[code]/transistors[code] - 1) for code in transistors}
    worst = max(errors, key=lambda code: abs(errors[code]))
    return errors[worst], worst, errors


# Running

def run_ngspice(deck_path, log_path):
    print(f"running {deck_path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"{deck_path.name} failed, see {log_path}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", choices=CODES, default=list(CODES),
                        help="the codes to characterise and compare, all 16 unless given")
    parser.add_argument("--blocks", nargs="+", required=True,
                        help="netlists of the blocks, which the block benches characterise one by one")
    args = parser.parse_args(argv)
    codes = sorted(set(args.codes))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        out_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("error: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing (make model)")
        blocks = block_netlists(args.blocks)

        # Characterise the blocks
        for old in [*out_dir.glob("blocks_code*.txt"), Path(caps_file(out_dir))]:
            old.unlink(missing_ok=True)
        deck = out_dir / "caps.sp"
        deck.write_text(caps_deck(header, blocks, out_dir))
        run_ngspice(deck, out_dir / "caps.log")
        caps = read_wrdata(caps_file(out_dir))
        deck = out_dir / "blocks.sp"
        deck.write_text(block_deck(header, blocks, out_dir, vdd, codes))
        run_ngspice(deck, out_dir / "blocks.log")
        parameters = {}
        for code in codes:
            runs = {mode: read_wrdata(run_file(out_dir, ONCE_CODE if mode in ONCE_MODES else code, mode))
                    for mode in RUN_MODES}
            runs["caps"] = caps
            parameters[code] = fit_code(runs)
        with open(out_dir / "model_parameters.csv", "w", newline="") as handle:
            keys = ["code"] + sorted(parameters[codes[0]])
            writer = csv.DictWriter(handle, fieldnames=keys)
            writer.writeheader()
            for code, p in parameters.items():
                writer.writerow({"code": code, **p})
        cards = model_cards(parameters)
        (out_dir / "model_cards.spice").write_text(cards + "\n")

        # Read f0 on the transistors and on the model
        deck = out_dir / "transistors.sp"
        deck.write_text(transistor_deck(header, netlist, codes))
        transistors = read_echoed(run_ngspice(deck, out_dir / "transistors.log"), "transistor_f0", codes)
        deck = out_dir / "model.sp"
        deck.write_text(model_f0_deck(cards, codes))
        model = read_echoed(run_ngspice(deck, out_dir / "model.log"), "model_f0", codes)
        error, worst, errors = f0_error_pct(model, transistors)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for code in codes:
        print(f"code {code}: transistors {transistors[code]/1e3:.2f} kHz, model {model[code]/1e3:.2f} kHz, "
              f"{errors[code]:+.2f}%")
    print(f"f0_error_pct = {abs(error):.4g}")
    print(f"f0_error_code = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
