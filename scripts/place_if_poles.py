#!/usr/bin/env python3
# IF polyphase filter pole placement

import argparse
import itertools
import json
import math
import pathlib
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filigree import ppf  # noqa: E402

# Terminations and band
SOURCE = 600.0
LOAD_RESISTOR = 10e3
LOAD_CAPACITOR = 2e-12
WIRE = 50e-15
BAND = (32.125e6, 40.125e6)
CENTRE = 36.125e6
R_SPREAD = (0.80, 1.20)
RC_CHECK = (0.80, 1.23)

# Design limits
GAIN_FLOOR_DB = -13.0
OUTPUT_RANGE = (500.0, 780.0)
MIM_LIMIT = 300e-12
TEMPERATURE = 25.0

# Kit rppd, from resistors_mod.lib (r3_cmc, tnom 27 C)
# The kit adds 0.006 um to w in the subcircuit and again in the model, and puts a head of
# 35e-6 ohm m / w at each end that does not follow rsh_rppd.
RSH = 260.0
WIDTH_OFFSET = 0.012e-6
HEAD = 35e-6
TC1, TC2, TC1_HEAD = 170e-6, 0.4e-6, -950e-6
TNOM = 27.0
RPPD_WIDTH = 4e-6

# Kit cap_cmim, from capacitors_mod.lib
CAREA = 1.5e-3
CFRINGE = 40e-12
GRID = 0.005e-6


def say(text):
    print(text, flush=True)


def network(resistors, capacitors, combiner=0.0, source=SOURCE):
    return ppf.Network(
        tuple(resistors), tuple(capacitors), combiner=combiner, source=source,
        load_resistor=LOAD_RESISTOR, load_capacitor=LOAD_CAPACITOR, wire=WIRE, filters=2,
    )


def rejection_grid(net, scales, freq):
    """Rejection at each absolute R scale (rows) and frequency, stage and combiner R scaled alike."""
    return np.array([ppf.rejection_db(ppf.scaled(net, s), freq) for s in scales])


def band_minimum(net, scales, freq):
    return rejection_grid(net, scales, freq).min(axis=1)


def place_poles(source):
    """Maximise the least rejection over the band and the R spread (epigraph form)."""
    scales = np.linspace(*R_SPREAD, 21)
    freq = np.linspace(*BAND, 17)

    # Use a provisional impedance level, since rejection follows the RC products alone
    def trial(log_poles):
        poles = np.exp(log_poles)
        return network([1e3] * 4, [1 / (2 * math.pi * 1e3 * p) for p in poles], source=source)

    # Cap the notches, whose rejection is unbounded
    def margins(x):
        return np.minimum(rejection_grid(trial(x[:4]), scales, freq), 150.0).ravel() - x[4]

    low, high = BAND[0] * R_SPREAD[0], BAND[1] * R_SPREAD[1]
    starts = [np.geomspace(low, high, 4), np.array([27e6, 31e6, 40e6, 47e6])]
    bounds = [(math.log(0.6 * low), math.log(1.4 * high))] * 4 + [(0.0, 150.0)]
    best = None
    for number, start in enumerate(starts, 1):
        x0 = np.r_[np.log(start), 0.0]
        x0[4] = margins(x0).min() + x0[4]
        result = minimize(
            lambda x: -x[4], x0, method="SLSQP", bounds=bounds,
            constraints=[{"type": "ineq", "fun": margins}],
            options={"maxiter": 300, "ftol": 1e-9},
        )
        floor = margins(result.x).min() + result.x[4]
        poles = np.sort(np.exp(result.x[:4]))
        say(f"  start {number}: poles {np.round(poles / 1e6, 3)} MHz, floor {floor:.2f} dB ({result.message})")
        if best is None or floor > best[0]:
            best = (floor, poles)
    return best[1]


def stage_values(poles, order, r_first, ratio):
    resistors = [r_first * ratio**j for j in range(4)]
    capacitors = [1 / (2 * math.pi * r * poles[i]) for r, i in zip(resistors, order)]
    return resistors, capacitors


def figures(net):
    freq = np.array([BAND[0], CENTRE, BAND[1]])
    gain = ppf.gain_db(net, freq).min()
    output = ppf.output_impedance(net, CENTRE)[0].real
    mim = 8 * sum(net.capacitors)
    noise = math.sqrt(4 * 1.380649e-23 * (273.15 + TEMPERATURE) * output) / 10 ** (gain / 20)
    return gain, output, mim, noise


def survey(poles, source):
    """Gain, output resistance, MIM and noise on a grid of first-stage R and ratio k, every stage order."""
    rows = []
    for order in itertools.permutations(range(4)):
        for r_first in np.geomspace(300.0, 4e3, 25):
            for ratio in np.geomspace(0.5, 3.0, 25):
                resistors, capacitors = stage_values(poles, order, r_first, ratio)
                rows.append((order, r_first, ratio, *figures(network(resistors, capacitors, source=source))))
    return rows


def refine(poles, order, r_first, ratio, source):
    """Least noise at the amplifier from a grid point, keeping the gain floor and the MIM limit."""

    def build(x):
        resistors, capacitors = stage_values(poles, order, math.exp(x[0]), math.exp(x[1]))
        return network(resistors, capacitors, source=source)

    constraints = [
        {"type": "ineq", "fun": lambda x: figures(build(x))[0] - GAIN_FLOOR_DB},
        {"type": "ineq", "fun": lambda x: (MIM_LIMIT - figures(build(x))[2]) * 1e12},
    ]
    result = minimize(
        lambda x: figures(build(x))[3] * 1e9, [math.log(r_first), math.log(ratio)],
        method="SLSQP", constraints=constraints, options={"maxiter": 200, "ftol": 1e-10},
    )
    return build(result.x)


def head_ohm(width, temperature):
    return HEAD / width * (1 + TC1_HEAD * (temperature - TNOM))


def body_factor(temperature):
    delta = temperature - TNOM
    return 1 + TC1 * delta + TC2 * delta**2


def rppd_length(resistance, width, temperature=TEMPERATURE):
    """Drawn length of a straight rppd (no bends) with this resistance."""
    body = resistance - 2 * head_ohm(width, temperature)
    return body * (width + WIDTH_OFFSET) / (RSH * body_factor(temperature))


def rppd_resistance(length, width, temperature=TEMPERATURE, rsh=RSH):
    body = rsh * body_factor(temperature) * length / (width + WIDTH_OFFSET)
    return body + 2 * head_ohm(width, temperature)


def cmim_capacitance(side):
    return CAREA * side * side + CFRINGE * 4 * side


def cmim_side(capacitance):
    return (-4 * CFRINGE + math.sqrt(16 * CFRINGE**2 + 4 * CAREA * capacitance)) / (2 * CAREA)


def snap(value):
    return round(value / GRID) * GRID


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", type=float, default=SOURCE, help="Thevenin resistance per input line")
    parser.add_argument("--out", default=str(ROOT / "cells" / "if_ppf_values.json"))
    args = parser.parse_args()
    source = args.source
    band = np.linspace(*BAND, 65)
    dense = np.round(np.arange(R_SPREAD[0], R_SPREAD[1] + 1e-9, 0.01), 2)

    # Place the poles
    say(f"placing poles for the band minimum over R x {R_SPREAD[0]:.2f} to {R_SPREAD[1]:.2f}, R_S {source:.0f} ohm")
    poles = place_poles(source)

    # Survey impedance level and stage order with the combiner tied
    say("surveying R1, k and stage order (combiner tied)")
    rows = survey(poles, source)
    usable = [r for r in rows if r[3] >= GAIN_FLOOR_DB and r[5] <= MIM_LIMIT and r[4] <= OUTPUT_RANGE[1]]
    if not usable:
        raise SystemExit(f"no grid point keeps gain >= {GAIN_FLOOR_DB} dB within the MIM and output limits")
    usable.sort(key=lambda r: r[6])
    for order, r_first, ratio, gain, output, mim, noise in usable[:4]:
        say(f"  poles by stage {[float(round(poles[i] / 1e6, 2)) for i in order]} MHz, R1 {r_first:.0f} ohm, k {ratio:.3f}:"
            f" gain {gain:.2f} dB, R_out {output:.0f} ohm, noise {noise * 1e9:.2f} nV/rtHz")
    order = usable[0][0]

    # Trade gain against output resistance for that order
    say("trading gain and noise against output resistance (best grid point under each limit)")
    say("  limit ohm   R_out ohm   gain dB   noise nV/rtHz   MIM pF   R1 ohm   k")
    mine = [r for r in rows if r[0] == order and r[5] <= MIM_LIMIT]
    for limit in (300.0, 400.0, *np.linspace(*OUTPUT_RANGE, 4)):
        _, r_first, ratio, gain, output, mim, noise = max((r for r in mine if r[4] <= limit), key=lambda r: r[3])
        say(f"  {limit:9.0f} {output:11.0f} {gain:9.2f} {noise * 1e9:15.2f} {mim * 1e12:8.1f} {r_first:8.0f} {ratio:6.3f}")

    # Refine for the least noise at the gain floor
    say(f"refining for the least noise with gain >= {GAIN_FLOOR_DB:.1f} dB")
    chosen = refine(poles, order, usable[0][1], usable[0][2], source)
    gain, output, mim, noise = figures(chosen)
    say(f"  R1 {chosen.resistors[0]:.0f} ohm, k {chosen.resistors[1] / chosen.resistors[0]:.3f}: gain {gain:.2f} dB,"
        f" R_out {output:.0f} ohm, noise {noise * 1e9:.2f} nV/rtHz, MIM {mim * 1e12:.1f} pF")
    if not OUTPUT_RANGE[0] <= output <= OUTPUT_RANGE[1]:
        raise SystemExit(f"output resistance {output:.0f} ohm is outside {OUTPUT_RANGE} ohm")

    # Show that a combiner resistor only costs gain and noise
    for combiner in (50.0, 200.0, 800.0):
        gain_r, output_r, _, noise_r = figures(replace(chosen, combiner=combiner))
        say(f"  combiner {combiner:4.0f} ohm instead of ties: gain {gain_r:.2f} dB, R_out {output_r:.0f} ohm,"
            f" noise {noise_r * 1e9:.2f} nV/rtHz")

    # Size cap_cmim on the grid, then set R to hold each pole
    stages = []
    for pole, capacitance in zip([poles[i] for i in order], chosen.capacitors):
        side = snap(cmim_side(capacitance))
        actual = cmim_capacitance(side)
        resistance = 1 / (2 * math.pi * pole * actual)
        length = snap(rppd_length(resistance, RPPD_WIDTH))
        stages.append({
            "pole_hz": pole,
            "r_ohm": rppd_resistance(length, RPPD_WIDTH),
            "c_f": actual,
            "rppd_w_um": round(RPPD_WIDTH * 1e6, 3),
            "rppd_l_um": round(length * 1e6, 3),
            "cmim_w_um": round(side * 1e6, 3),
            "cmim_l_um": round(side * 1e6, 3),
        })
    final = network([s["r_ohm"] for s in stages], [s["c_f"] for s in stages], combiner=0.0, source=source)
    for number, stage in enumerate(stages, 1):
        say(f"  stage {number}: pole {stage['pole_hz'] / 1e6:7.3f} MHz  R {stage['r_ohm']:7.1f} ohm"
            f" (rppd {stage['rppd_w_um']} x {stage['rppd_l_um']} um)  C {stage['c_f'] * 1e12:6.3f} pF"
            f" (cap_cmim {stage['cmim_w_um']} x {stage['cmim_l_um']} um)")

    # Check rejection over the R spread, stage R scaled alike
    say("checking rejection of the sized filter")
    spread = band_minimum(final, dense, band)
    for s, value in zip(dense[::5], spread[::5]):
        say(f"  R x {s:.2f}: band minimum {value:.2f} dB")
    say(f"  R x {R_SPREAD[0]:.2f} to {R_SPREAD[1]:.2f}: {spread.min():.2f} to {spread.max():.2f} dB")

    # Check it again with rsh scaled and the rppd heads fixed
    heads = 2 * head_ohm(RPPD_WIDTH, TEMPERATURE)
    by_rsh = []
    for s in dense:
        resistors = [s * (r - heads) + heads for r in final.resistors]
        by_rsh.append(ppf.rejection_db(network(resistors, final.capacitors, source=source), band).min())
    say(f"  rsh x {R_SPREAD[0]:.2f} to {R_SPREAD[1]:.2f}, heads fixed: {min(by_rsh):.2f} to {max(by_rsh):.2f} dB")
    rc_check = {s: band_minimum(final, [s], band)[0] for s in RC_CHECK}
    for s, value in rc_check.items():
        say(f"  RC x {s:.2f}: band minimum {value:.2f} dB")

    # Report the terminations
    gain, output, mim, noise = figures(final)
    gain_a = ppf.gain_db(final, [BAND[0], CENTRE, BAND[1]], driven=1)
    gain_ab = ppf.gain_db(final, [BAND[0], CENTRE, BAND[1]])
    z_in = ppf.input_impedance(final, CENTRE)[0]
    z_out = ppf.output_impedance(final, CENTRE)[0]
    area = 8 * sum(s["cmim_w_um"] * s["cmim_l_um"] for s in stages)
    say(f"  gain A and B at 32.125/36.125/40.125 MHz: {np.round(gain_ab, 2)} dB, A alone {np.round(gain_a, 2)} dB")
    say(f"  input impedance per line at {CENTRE / 1e6:.3f} MHz: {z_in.real:.0f} {z_in.imag:+.0f}j ohm")
    say(f"  output impedance, differential, A and B: {z_out.real:.0f} {z_out.imag:+.0f}j ohm")
    for other in (500.0, 800.0):
        gain_other = ppf.gain_db(replace(final, source=other), [BAND[0], CENTRE, BAND[1]])
        say(f"  gain A and B with R_S {other:.0f} ohm: {np.round(gain_other, 2)} dB")
    say(f"  output noise referred to one path's Thevenin voltage: {noise * 1e9:.2f} nV/rtHz")
    say(f"  MIM of both filters: {mim * 1e12:.1f} pF, {area:.0f} um2")

    values = {
        "generated_by": "scripts/place_if_poles.py (make poles); do not edit by hand",
        "source_ohm": source,
        "load": {"resistor_ohm": LOAD_RESISTOR, "capacitor_f": LOAD_CAPACITOR, "wire_f": WIRE},
        "temperature_c": TEMPERATURE,
        "poles_hz": [float(p) for p in poles],
        "combiner": "tied",
        "stages": stages,
        "figures": {
            "band_minimum_db": [float(spread.min()), float(spread.max())],
            "band_minimum_rsh_db": [float(min(by_rsh)), float(max(by_rsh))],
            "rc080_db": float(rc_check[RC_CHECK[0]]),
            "rc123_db": float(rc_check[RC_CHECK[1]]),
            "gain_ab_db": [float(g) for g in gain_ab],
            "gain_a_db": [float(g) for g in gain_a],
            "input_impedance_ohm": [float(z_in.real), float(z_in.imag)],
            "output_impedance_ohm": [float(z_out.real), float(z_out.imag)],
            "mim_f": float(mim),
            "mim_area_um2": float(area),
        },
    }
    out = pathlib.Path(args.out)
    out.write_text(json.dumps(values, indent=2) + "\n")
    say(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
