"""Model bench tests."""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402

FREQUENCIES = [20e3*10**(k/20) for k in range(61)]


def test_wrdata_of_an_rc_reads_its_pole():
    frequency, data = model_bench.read_wrdata(CASES / "rc.txt")
    print(f"{len(frequency)} points")
    assert len(frequency) == 11
    # 1 kOhm and 1 nF: the pole is at 159.2 kHz, where v(b) is 1/(1 + j)
    v = model_bench.at(frequency, data["v(b)"], 1/(2*math.pi*1e-6))
    assert abs(v - 1/(1 + 1j)) < 0.01
    # The source delivers current, so i(v1) is negative at low frequency
    assert data["i(v1)"][0].real < 0


@pytest.mark.parametrize("case", ["garbled.txt", "no_imaginary.txt", "absent.txt"])
def test_bad_wrdata_fails(case):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_wrdata(CASES / case)


def test_transconductance_returns_gm_and_lag():
    f = 450e3
    y = 25e-6/(1 + 2j*math.pi*f*2e-9)
    gm, tau = model_bench.transconductance(y, f)
    assert gm == pytest.approx(25e-6, rel=1e-9)
    assert tau == pytest.approx(2e-9, rel=1e-6)
    lead_gm, lead_tau = model_bench.transconductance(25e-6*(1 + 2j*math.pi*f*2e-9), f)
    assert lead_tau < 0 and lead_gm > 25e-6


def test_transconductance_of_the_wrong_sign_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.transconductance(-25e-6 + 0j, 450e3)


# A gm_core whose nodal admittances are written from known parameters, in each mode's run
KNOWN = {"gm1": 25e-6, "tau1": 3e-9, "gm2": 24e-6, "tau2": 2e-9, "gm2_keep": 3e-6, "tau2_keep": 1e-9,
         "gm3": 26e-6, "tau3": 4e-9, "gk": 200e-6, "tauk": 1e-9, "g3": 40e-9, "cp3": 0.3e-12,
         "g3_ap": 60e-9, "cp3_ap": 0.35e-12, "g3_dt": 80e-9, "cp3_dt": 0.5e-12, "g2": 30e-9,
         "cp2": 0.1e-12, "g2_keep": 10e-9, "a_half": 0.49, "tau_half": 5e-9, "a_one": 0.97,
         "tau_one": 6e-9, "a_two": 1.94, "tau_two": 7e-9, "rlead": 2000.0, "cbuf": 0.05e-12,
         "buf_gain": 0.998, "buf_tau": 4e-9, "c1": 5e-12, "c2": 10e-12, "caps_n1": 0.1e-12,
         "caps_n2": 0.02e-12, "caps_n3": 0.03e-12, "caps_bottom": 0.05e-12}
LOAD_GM = 40e-6


def caps_data(p):
    """Admittance of filter_caps: C1 from n3 to n1, C2 from n2 to bottom, and each node to ground."""
    ports = model_bench.CAP_PORTS
    data = {name: [] for name in model_bench.CAP_ENTRIES}
    for f in FREQUENCIES:
        s = 2j*math.pi*f
        entries = {(node, node): s*p[f"caps_{node}"] for node in ports}
        for name, top, bottom in (("c1", "n3", "n1"), ("c2", "n2", "bottom")):
            entries[top, top] += s*p[name]
            entries[bottom, bottom] += s*p[name]
            entries[top, bottom] = entries[bottom, top] = -s*p[name]
        for a in ports:
            for b in ports:
                data[f"y_{ports[a]}_{ports[b]}"].append(entries.get((a, b), 0j))
    return FREQUENCIES, data


def known_data(p):
    def lag(gm, tau, f):
        return gm/(1 + 2j*math.pi*f*tau)

    runs = {}
    for mode in model_bench.RUN_MODES:
        data = {name: [] for name in model_bench.ENTRIES}
        for f in FREQUENCIES:
            s = 2j*math.pi*f
            y1, y2 = lag(p["gm1"], p["tau1"], f), lag(p["gm2"], p["tau2"], f)
            g3, cp3 = {"ap": (p["g3_ap"], p["cp3_ap"]), "dt": (p["g3_dt"], p["cp3_dt"])}.get(
                mode, (p["g3"], p["cp3"]))
            a, tau_a = {"hpz": ("a_half", "tau_half"), "hpzp": ("a_two", "tau_two")}.get(
                mode, ("a_one", "tau_one"))
            entries = {"y_7_7": 1/p["rlead"],
                       "y_4_4": LOAD_GM + s*1e-13, "y_4_1": -lag(p[a], p[tau_a], f)*(LOAD_GM + s*1e-13)}
            if mode == "dt":
                yk = lag(p["gk"], p["tauk"], f)
                entries.update({"y_3_1": -yk, "y_3_3": yk + g3 + s*cp3})
            elif mode == "hp1":
                y2k = lag(p["gm2_keep"], p["tau2_keep"], f)
                entries.update({"y_2_4": -y2k, "y_2_3": y2k, "y_2_2": p["g2_keep"] + s*p["cp2"],
                                "y_3_2": -y1, "y_3_3": y1 + g3 + s*cp3})
            else:
                entries.update({"y_3_2": -y1, "y_3_3": y1 + g3 + s*cp3, "y_2_3": y2, "y_2_4": -y2,
                                "y_2_2": p["g2"] + s*p["cp2"]})
            if mode == "ap":
                entries["y_3_1"] = lag(p["gm3"], p["tau3"], f)
            # Buffer: a follower of output conductance gout, with y_5_5 chosen so that its input
            # admittance with the output free is s cbuf
            gout = 1e-3
            gain = p["buf_gain"]/(1 + s*p["buf_tau"])
            entries.update({"y_5_6": -s*1e-13, "y_6_6": gout + s*2.05e-12,
                            "y_6_5": -gain*(gout + s*2.05e-12)})
            entries["y_5_5"] = s*p["cbuf"] + entries["y_5_6"]*entries["y_6_5"]/entries["y_6_6"]
            for name, values in data.items():
                values.append(entries.get(name, 1e-15 + 0j))
        runs[mode] = (FREQUENCIES, data)
    runs["caps"] = caps_data(p)
    return runs


def test_fit_returns_the_known_parameters():
    fitted = model_bench.fit_code(known_data(KNOWN))
    print({key: f"{value:.4g}" for key, value in fitted.items()})
    assert fitted["c1"] == pytest.approx(5e-12, rel=1e-3)
    assert fitted["c2"] == pytest.approx(10e-12, rel=1e-3)
    assert fitted["cp1"] == pytest.approx(KNOWN["caps_n1"], rel=1e-3)
    assert fitted["cbottom"] == pytest.approx(KNOWN["caps_bottom"], rel=1e-3)
    for key in ("gm1", "tau1", "gm2", "tau2", "gm2_keep", "tau2_keep", "gm3", "tau3", "gk", "tauk",
                "a_half", "tau_half", "a_one", "tau_one", "a_two", "tau_two", "rlead", "cbuf", "buf_gain"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=2e-3), key
    # The capacitance of filter_caps to ground adds to the core's own on n2 and n3
    assert fitted["cp2"] == pytest.approx(KNOWN["cp2"] + KNOWN["caps_n2"], rel=2e-3)
    for key in ("cp3", "cp3_ap", "cp3_dt"):
        assert fitted[key] == pytest.approx(KNOWN[key] + KNOWN["caps_n3"], rel=2e-3), key
    for key in ("g3", "g3_ap", "g3_dt", "g2", "g2_keep"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=2e-3, abs=1e-12), key
    assert fitted["buf_tau"] == pytest.approx(KNOWN["buf_tau"], rel=2e-3)
    assert fitted["gm2_input_mismatch"] < 1e-9


def test_fit_refuses_a_swapped_transconductance():
    runs = known_data(KNOWN)
    frequency, data = runs["hpz"]
    data["y_3_2"] = [-value for value in data["y_3_2"]]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_code(runs)


def test_fit_reads_a_doubled_capacitor_as_doubled():
    fitted = model_bench.fit_code(known_data(dict(KNOWN, c2=20e-12)))
    assert fitted["c2"] == pytest.approx(20e-12, rel=1e-3)
    assert fitted["c1"] == pytest.approx(5e-12, rel=1e-3)


def test_fit_fails_on_a_missing_entry():
    runs = known_data(KNOWN)
    del runs["ap"][1]["y_3_1"]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_code(runs)
    runs = known_data(KNOWN)
    del runs["caps"]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_code(runs)


def test_worst_f0_error_is_picked_in_both_orders():
    transistors = {0: 200e3, 1: 400e3, 2: 800e3}
    for model in ({0: 202e3, 1: 388e3, 2: 804e3}, {0: 194e3, 1: 404e3, 2: 808e3}):
        error, code, _ = model_bench.f0_error_pct(model, transistors)
        print(f"worst {error:+.2f}% at code {code}")
        assert abs(error) == pytest.approx(3.0, rel=1e-9)
    assert model_bench.f0_error_pct({0: 202e3, 1: 388e3, 2: 804e3}, transistors)[1] == 1
    assert model_bench.f0_error_pct({0: 194e3, 1: 404e3, 2: 808e3}, transistors)[1] == 0


def test_echoed_values_must_be_whole_and_numeric():
    log = "\n".join(f"model_f0 {code} {450e3 + code}" for code in model_bench.CODES)
    assert model_bench.read_echoed(log, "model_f0")[15] == 450015
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echoed(log.replace("model_f0 7 ", "model_f0 x "), "model_f0")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echoed(log.replace(f"{450e3 + 3}", "$&f0_code3"), "model_f0")



def test_echoed_values_of_one_code():
    log = "model_f0 8 454000.0"
    assert model_bench.read_echoed(log, "model_f0", [8]) == {8: 454000.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echoed(log, "model_f0", [8, 15])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_echoed(log, "model_f0")


def test_decks_hold_only_the_codes_asked_for():
    deck = model_bench.block_deck("header.spice", "cells.spice", "out", 1.2, [8])
    assert "blocks_code8_ap.txt" in deck and "blocks_code0_ap.txt" not in deck
    assert deck.count(" sp dec") + deck.count("\nsp dec") == len(model_bench.RUN_MODES)
    assert model_bench.model_f0_deck("* cards", [8]).count("meas ac f0_code") == 1



def test_direct_transfer_runs_once_at_code_8():
    deck = model_bench.block_deck("header.spice", "cells.spice", "out", 1.2)
    assert deck.count("_dt.txt") == 1 and "blocks_code8_dt.txt" in deck
    assert deck.count("wrdata ") == 4*16 + 1
    deck = model_bench.block_deck("header.spice", "cells.spice", "out", 1.2, [3])
    assert "blocks_code8_dt.txt" in deck and "blocks_code3_dt.txt" not in deck
    assert "blocks_code3_hpz.txt" in deck and "blocks_code8_hpz.txt" not in deck

def test_a_code_out_of_range_is_refused():
    with pytest.raises(SystemExit):
        model_bench.main(["--codes", "16"])

# The model's own equations
IDEAL = {"c1": 5e-12, "c2": 10e-12, "rlead": 1e-3, "cp3": 0, "g3": 1e-12, "cp3_ap": 0, "g3_ap": 1e-12,
         "cp3_dt": 0, "g3_dt": 1e-12, "cp2": 0, "g2": 1e-12, "g2_keep": 1e-12, "gm1": 20e-6, "tau1": 0,
         "gm2": 20e-6, "tau2": 0, "gm2_keep": 2e-6, "tau2_keep": 0, "gm3": 20e-6, "tau3": 0,
         "gk": 200e-6, "tauk": 0, "a_half": 0.5, "tau_half": 0, "a_one": 1, "tau_one": 0, "a_two": 2,
         "tau_two": 0, "cbuf": 0, "buf_gain": 1, "buf_tau": 0, "cp1": 0, "cbottom": 0}


def run_model(tmp_path, parameters, measures):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf or ngspice is missing")
    osdi = tmp_path / "doorway_biquad.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/doorway_biquad.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    cards = model_bench.model_cards({8: parameters})
    lines = model_bench.model_deck(cards, [(mode, 8) for mode in range(7)], "ac dec 400 100k 2meg")
    lines[lines.index(f"pre_osdi {model_bench.OSDI}")] = f"pre_osdi {osdi}"
    lines += measures + ["quit 0", ".endc", ".end"]
    deck = tmp_path / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    print(values)
    return values


def test_model_has_the_poles_and_zeros_of_its_equations(tmp_path):
    f0 = math.sqrt(20e-6*20e-6/(5e-12*10e-12))/(2*math.pi)
    values = run_model(tmp_path, IDEAL, [
        "let phase_hp2 = 180/pi*cph(v(n3_2_8)/v(vin))",
        "meas ac f0 when phase_hp2=90",
        "meas ac notch_bs min vdb(n3_3_8)",
        "meas ac notch_hpzp min vdb(n3_5_8)",
        "meas ac notch_hpz min vdb(n3_4_8)",
        f"meas ac ap_at_f0 find vdb(n3_6_8) at={f0}",
        f"meas ac dt_at_f0 find vdb(out_0_8) at={f0}",
        f"meas ac hp1_at_f0 find vdb(n3_1_8) at={f0}",
    ])
    assert values["f0"] == pytest.approx(f0, rel=2e-3)
    assert values["notch_bs"] < -30
    assert values["ap_at_f0"] == pytest.approx(0, abs=0.01)
    assert values["dt_at_f0"] == pytest.approx(0, abs=0.01)
    # HP1 corner at gm1/(2 pi C1) = 1.41 f0, with the keeper's second pole far below
    assert values["hp1_at_f0"] == pytest.approx(20*math.log10(1/math.sqrt(1 + 2)), abs=0.3)


def test_model_moves_f0_with_c2(tmp_path):
    doubled = dict(IDEAL, c2=20e-12)
    values = run_model(tmp_path, doubled, [
        "let phase_hp2 = 180/pi*cph(v(n3_2_8)/v(vin))", "meas ac f0 when phase_hp2=90"])
    assert values["f0"] == pytest.approx(math.sqrt(20e-6*20e-6/(5e-12*20e-12))/(2*math.pi), rel=2e-3)


def test_model_puts_cbottom_in_series_with_c2(tmp_path):
    series = dict(IDEAL, rlead=1e9, cbottom=10e-12)
    values = run_model(tmp_path, series, [
        "let phase_hp2 = 180/pi*cph(v(n3_2_8)/v(vin))", "meas ac f0 when phase_hp2=90"])
    assert values["f0"] == pytest.approx(math.sqrt(20e-6*20e-6/(5e-12*5e-12))/(2*math.pi), rel=2e-3)


def test_bench_without_its_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    blocks = ["--blocks", str(CASES / "blocks_core.spice")]
    assert model_bench.main(blocks) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "absent.osdi")
    assert model_bench.main(blocks) == 1


def kit_root(tmp_path):
    cells = tmp_path / model_bench.STDCELL_SPICE
    cells.parent.mkdir(parents=True)
    cells.write_text("* kit cells\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n")
    return tmp_path


def test_block_netlists_take_every_block_once_and_the_kit_cells(tmp_path):
    paths = model_bench.block_netlists([CASES / "blocks_core.spice", CASES / "blocks_rest.spice"], kit_root(tmp_path))
    print(paths)
    assert len(paths) == 3
    assert paths[-1].endswith("sg13g2_stdcell.spice")


@pytest.mark.parametrize("cases, message", [
    (["blocks_core.spice"], "buffer is defined 0 times"),
    (["blocks_core.spice", "blocks_rest.spice", "blocks_twice.spice"], "gm_core is defined 2 times"),
    (["blocks_core.spice", "absent.spice"], "missing"),
])
def test_block_netlists_refuse_a_missing_or_doubled_block(cases, message, tmp_path):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.block_netlists([CASES / case for case in cases], kit_root(tmp_path))
