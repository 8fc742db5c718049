#!/usr/bin/env python3
"""Biquad error budget."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize, signal

KEYS = {
    "filter": ("f0_hz", "c1_f", "c2_f", "cp3_f", "cp3_tolerance", "mim_ff_per_um2"),
    "cell": ("gm_over_go", "ota_excess_phase_rad", "vga_pole_hz", "lead_phase_rad", "keeper_gm_ratio"),
    "mismatch": ("avt_nmos_mv_um", "avt_pmos_mv_um", "sigma_gm_pct", "sigma_vga_cell_pct",
                 "vga_input_cells", "vga_load_cells", "sigma_block_offset_mv"),
    "targets": ("notch_position_pct", "notch_depth_db", "notch_depth_margin_db", "allpass_db", "direct_offset_mv"),
}
SIGNED = {"ota_excess_phase_rad", "lead_phase_rad"}
MIM_DEVICE_LIMIT_UM2 = 5625.0


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Biquad:
    """Small-signal biquad of the architecture, vcm taken as ground.

    Excess phases are lags in radians at w_ref (positive is lag), modelled as a delay.
    """

    gm1: float
    gm2: float
    gm3: float
    a: float
    c1: float
    c2: float
    cp3: float = 0.0
    g2: float = 0.0
    g3: float = 0.0
    theta1: float = 0.0
    theta2: float = 0.0
    theta3: float = 0.0
    theta_a: float = 0.0
    w_ref: float = 1.0

    def transconductance(self, gm, theta, s):
        return gm * np.exp(-s * theta / self.w_ref)

    def k(self, s):
        """K(s) = v3/v1 from the nodal equations of n2 and n3."""
        gm1 = self.transconductance(self.gm1, self.theta1, s)
        gm2 = self.transconductance(self.gm2, self.theta2, s)
        gm3 = self.transconductance(self.gm3, self.theta3, s)
        a = self.transconductance(self.a, self.theta_a, s)
        y2 = s * self.c2 + self.g2
        numerator = (s * self.c1 - gm3) * y2 + gm1 * gm2 * a
        denominator = (s * (self.c1 + self.cp3) + gm1 + self.g3) * y2 + gm1 * gm2
        return numerator / denominator

    def at(self, f_hz):
        return self.k(2j * math.pi * np.asarray(f_hz, dtype=float))

    def nominal_f0(self):
        return math.sqrt(self.gm1 * self.gm2 / (self.c1 * self.c2)) / (2 * math.pi)

    def high_pass(self):
        return replace(self, a=0.0, gm3=0.0)

    def band_stop(self):
        return replace(self, gm3=0.0)


def f0_hz(biquad):
    """Frequency where the second-order high-pass response has a phase of +90 degrees."""
    high_pass = biquad.high_pass()
    guess = biquad.nominal_f0()
    phase = lambda f: float(np.angle(high_pass.at(f))) - math.pi / 2
    low, high = guess / 3, guess * 3
    if phase(low) * phase(high) > 0:
        raise BudgetError("the high-pass phase does not cross +90 degrees near the nominal f0")
    return optimize.brentq(phase, low, high, xtol=guess * 1e-9)


def notch(biquad):
    """Notch frequency and the least |K| of the band-stop response."""
    band_stop = biquad.band_stop()
    guess = biquad.nominal_f0() * math.sqrt(max(biquad.a, 1e-6))
    found = optimize.minimize_scalar(lambda x: abs(band_stop.at(math.exp(x))),
                                     bounds=(math.log(guess / 2), math.log(guess * 2)), method="bounded",
                                     options={"xatol": 1e-9})
    return math.exp(found.x), abs(band_stop.at(math.exp(found.x)))


def passband(biquad, f0):
    return abs(biquad.at(10 * f0))


def notch_error_pct(biquad):
    return (notch(biquad)[0] / f0_hz(biquad) - 1) * 100


def notch_depth_db(biquad):
    f0 = f0_hz(biquad)
    return 20 * math.log10(passband(biquad.band_stop(), f0) / notch(biquad)[1])


def allpass_gain_db(biquad):
    f0 = f0_hz(biquad)
    return 20 * math.log10(abs(biquad.at(f0)) / passband(biquad, f0))


def offset_3sigma_mv(*sigmas_mv):
    return 3 * math.sqrt(sum(sigma * sigma for sigma in sigmas_mv))


def pair_area_um2(avt_mv_um, sigma_mv):
    """Area of each device of a pair whose offset sigma is sigma_mv."""
    return 2 * (avt_mv_um / sigma_mv) ** 2


def old_direct_transfer(gm_keeper, c1, c2):
    """Direct transfer as first planned: all three OTAs at keeper gm, A = 1."""
    return Biquad(gm_keeper, gm_keeper, gm_keeper, 1.0, c1, c2)


def keeper_direct_transfer(gk, c1, cp3, g3):
    """Direct transfer with OTA1 and OTA3 off and the keeper gk (v1 - v3) into n3."""
    return lambda s: (s * c1 + gk) / (s * (c1 + cp3) + gk + g3)


def step_extremes(numerator, denominator, step_v, time_s):
    times, response = signal.step((numerator, denominator), T=time_s)
    return step_v * float(response.min()), step_v * float(response[-1])


def load_inputs(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no budget input file at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not valid TOML: {error}") from None
    values = {}
    for section, keys in KEYS.items():
        if section not in table:
            raise BudgetError(f"{path} has no [{section}] section")
        for key in keys:
            value = table[section].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{path}: [{section}] {key} must be a number, not {value!r}")
            if key not in SIGNED and value <= 0:
                raise BudgetError(f"{path}: [{section}] {key} must be positive, not {value!r}")
            values[key] = float(value)
    return values


def design(values):
    """The nominal band-stop biquad that the inputs describe."""
    w0 = 2 * math.pi * values["f0_hz"]
    c1, c2 = values["c1_f"], values["c2_f"]
    gm = w0 * math.sqrt(c1 * c2)
    go = gm / values["gm_over_go"]
    theta_ota = values["ota_excess_phase_rad"] - values["lead_phase_rad"]
    theta_vga = math.atan(values["f0_hz"] / values["vga_pole_hz"])
    return Biquad(gm, gm, gm, 1.0, c1, c2, cp3=values["cp3_f"], g2=go, g3=go,
                  theta1=theta_ota, theta2=theta_ota, theta_a=theta_vga, w_ref=w0)


def budget(values):
    """Every budget line as (group, line, value, unit)."""
    lines = []
    nominal = design(values)
    ideal = replace(nominal, cp3=0.0, g2=0.0, g3=0.0, theta1=0.0, theta2=0.0, theta_a=0.0)
    c1, cp3 = values["c1_f"], values["cp3_f"]
    a_corrected = c1 / (c1 + cp3)
    sigma_gm = values["sigma_gm_pct"] / 100
    sigma_a = values["sigma_vga_cell_pct"] / 100 * math.sqrt(1 / values["vga_input_cells"] + 1 / values["vga_load_cells"])

    # Notch position against f0
    cp3_plain = notch_error_pct(replace(ideal, cp3=cp3))
    cp3_left = notch_error_pct(replace(ideal, cp3=cp3 * (1 + values["cp3_tolerance"]), a=a_corrected))
    a_random = notch_error_pct(replace(ideal, a=1 + 3 * sigma_a))
    gm_random = notch_error_pct(replace(ideal, gm1=ideal.gm1 * (1 + 3 * sigma_gm)))
    conductance = notch_error_pct(replace(ideal, g2=nominal.g2, g3=nominal.g3))
    phase = notch_error_pct(replace(ideal, theta1=nominal.theta1, theta2=nominal.theta2, theta_a=nominal.theta_a))
    systematic = abs(cp3_left) + abs(conductance) + abs(phase)
    random = math.hypot(a_random, gm_random)
    lines += [
        ("notch position", "Cp3 with A = 1 (systematic)", cp3_plain, "%"),
        ("notch position", "Cp3 left after A = C1/(C1 + Cp3), Cp3 off by its tolerance", cp3_left, "%"),
        ("notch position", f"A error, 3 sigma ({3 * sigma_a * 100:.2f}% in A)", a_random, "%"),
        ("notch position", f"gm1/gm2 mismatch, 3 sigma ({3 * sigma_gm * 100:.2f}% in gm1)", gm_random, "%"),
        ("notch position", "output conductance g2, g3", conductance, "%"),
        ("notch position", "excess phase of OTA1, OTA2 and the VGA", phase, "%"),
        ("notch position", "total: systematic plus random (3 sigma)", systematic + random, "%"),
        ("notch position", "target", values["notch_position_pct"], "%"),
    ]

    # Notch depth
    q = math.sqrt(c1 * nominal.gm2 / (values["c2_f"] * nominal.gm1))
    sum_theta = nominal.theta1 + nominal.theta2 + nominal.theta_a
    allowed = 10 ** (-(values["notch_depth_db"] + values["notch_depth_margin_db"]) / 20)
    lines += [
        ("notch depth", "0.5 g2/gm1", 0.5 * nominal.g2 / nominal.gm1, ""),
        ("notch depth", "Q sum(theta)", q * sum_theta, ""),
        ("notch depth", "residual |0.5 g2/gm1 - Q sum(theta)|", abs(0.5 * nominal.g2 / nominal.gm1 - q * sum_theta), ""),
        ("notch depth", "allowed residual with margin", allowed, ""),
        ("notch depth", "depth from g2 alone", notch_depth_db(replace(ideal, g2=nominal.g2)), "dB"),
        ("notch depth", "depth from excess phase alone",
         notch_depth_db(replace(ideal, theta1=nominal.theta1, theta2=nominal.theta2, theta_a=nominal.theta_a)), "dB"),
        ("notch depth", "depth of the nominal design", notch_depth_db(replace(nominal, a=a_corrected)), "dB"),
    ]

    # All-pass gain at f0
    allpass = replace(ideal, a=1.0)
    gm3_random = allpass_gain_db(replace(allpass, gm3=allpass.gm3 * (1 - 3 * math.sqrt(2) * sigma_gm)))
    g3_term = allpass_gain_db(replace(allpass, g3=2 * nominal.g3))
    phase_term = allpass_gain_db(replace(allpass, theta1=nominal.theta1, theta2=nominal.theta2,
                                         theta3=nominal.theta1, theta_a=nominal.theta_a))
    lines += [
        ("all-pass gain", "gm3/gm1 mismatch, 3 sigma", gm3_random, "dB"),
        ("all-pass gain", "output conductance g3 of OTA1 and OTA3", g3_term, "dB"),
        ("all-pass gain", "excess phase", phase_term, "dB"),
        ("all-pass gain", "total of magnitudes", abs(gm3_random) + abs(g3_term) + abs(phase_term), "dB"),
        ("all-pass gain", "target", values["allpass_db"], "dB"),
    ]

    # Direct-transfer offset
    sigma = values["sigma_block_offset_mv"]
    lines += [
        ("direct offset", "keeper cell and buffer, 3 sigma", offset_3sigma_mv(sigma, sigma), "mV"),
        ("direct offset", "target", values["direct_offset_mv"], "mV"),
    ]

    # Device areas
    share = sigma / math.sqrt(2)
    lines += [
        ("areas", "NMOS input device, each", pair_area_um2(values["avt_nmos_mv_um"], share), "um2"),
        ("areas", "PMOS current-source device, each (counts twice)", pair_area_um2(2 * values["avt_pmos_mv_um"], share), "um2"),
        ("areas", "C1", c1 * 1e15 / values["mim_ff_per_um2"], "um2"),
        ("areas", "C2, one of two devices", values["c2_f"] / 2 * 1e15 / values["mim_ff_per_um2"], "um2"),
        ("areas", "largest single MIM device allowed", MIM_DEVICE_LIMIT_UM2, "um2"),
        ("areas", "VGA A for BS and AP, C1/(C1 + Cp3)", a_corrected, ""),
    ]

    # Direct transfer as first planned
    gm_keeper = nominal.gm1 * values["keeper_gm_ratio"]
    old = old_direct_transfer(gm_keeper, c1, values["c2_f"])
    f_keeper = old.nominal_f0()
    dip, final = step_extremes([old.c1 * old.c2, -old.c2 * gm_keeper, gm_keeper ** 2],
                               [old.c1 * old.c2, old.c2 * gm_keeper, gm_keeper ** 2], 10.0, np.linspace(0, 200e-6, 4001))
    lines += [
        ("direct transfer, all OTAs at keeper", "pole frequency", f_keeper / 1e3, "kHz"),
        ("direct transfer, all OTAs at keeper", "phase at the pole", math.degrees(float(np.angle(old.at(f_keeper)))), "deg"),
        ("direct transfer, all OTAs at keeper", "least output after a 10 mV step", dip, "mV"),
    ]
    keeper = keeper_direct_transfer(gm_keeper, c1, cp3, nominal.g3 * values["keeper_gm_ratio"])
    frequencies = np.logspace(3, math.log10(10 * values["f0_hz"]), 200)
    gains = 20 * np.log10(np.abs(keeper(2j * math.pi * frequencies)))
    lines += [
        ("direct transfer, keeper gk into n3", "least gain, 1 kHz to 10 f0", float(gains.min()), "dB"),
        ("direct transfer, keeper gk into n3", "largest gain, 1 kHz to 10 f0", float(gains.max()), "dB"),
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the doorway-biquad error budget.")
    parser.add_argument("inputs", nargs="?", default=str(Path(__file__).with_name("budget.toml")))
    args = parser.parse_args(argv)
    try:
        lines = budget(load_inputs(args.inputs))
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    group = None
    for name, line, value, unit in lines:
        if name != group:
            print(f"\n{name}")
            group = name
        print(f"  {line:<62s} {value:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
