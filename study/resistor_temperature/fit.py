#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

# the shared table printer lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tables import table

REFERENCE = 27.0
KELVIN = 273.15
GRID = np.arange(-40.0, 126.0, 1.0)
CORNERS = ["low", "nom", "high"]
TYPES = ["xhigh_po", "high_po", "generic_po", "generic_pd", "generic_nd"]

# corner values of parameters_res_low, _nom and _high
SHEET = {
    "xhigh_po": {"low": 1700.0, "nom": 2000.0, "high": 2300.0},
    "high_po": {"low": 277.0, "nom": 325.0, "high": 370.0},
    "generic_po": {"low": 42.1, "nom": 48.2, "high": 55.6},
    "generic_pd": {"low": 166.0, "nom": 197.0, "high": 228.0},
    "generic_nd": {"low": 108.0, "nom": 120.0, "high": 132.0},
}
HEAD = {"low": 0.875, "nom": 1.0, "high": 1.125}

POLY_W, POLY_L = 0.69, 10.0
DIFFUSION_W, DIFFUSION_L = 1.0, 20.0


def read(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not np.allclose(data[:, 0], GRID):
        sys.exit(f"{path}: not a sweep from -40 to 125 C in 1 C steps")
    return {name: data[:, column] for column, name in enumerate(names)}


def quadratic(temperature, resistance):
    coefficients = np.polyfit(temperature - REFERENCE, resistance, 2)
    r27 = coefficients[2]
    error = np.max(np.abs(np.polyval(coefficients, temperature - REFERENCE) / resistance - 1))
    return r27, coefficients[1] / r27, coefficients[0] / r27, error


def at(temperature, resistance, value):
    return resistance[np.argmin(np.abs(temperature - value))]


# kit model equations evaluated in closed form, as (value at tnom, tc1, tc2, tnom)
def parts(kind, corner, intended=False):
    sheet = SHEET[kind][corner]

    if kind == "xhigh_po":
        weff = POLY_W - 0.056
        head = 188.2 / (weff + 1.41) * HEAD[corner]
        body = sheet * (POLY_L - 0.0592) / weff
        body_tc1 = -1.47e-3 - 5e-7 * sheet if intended else 0.0
        body_tc2 = 2.7e-6 if intended else 0.0
        return [(2 * head, -4.3e-4, -1.3e-5, 25.0), (body, body_tc1, body_tc2, 25.0)]

    if kind == "high_po":
        weff = POLY_W - 0.001
        head = 345.8312 * HEAD[corner] / (weff + 0.1558)
        body = sheet * (POLY_L + 0.247) / weff
        return [(head, 0.0, 0.0, REFERENCE), (body, 0.514e-3, 0.122e-5, 30.0)]

    if kind == "generic_po":
        return [(sheet * POLY_L / (POLY_W - 0.056), 8.916e-4, 8.443e-7, REFERENCE)]

    # ngspice ignores the tref = 30 of the diffusion models and keeps tnom = 27
    tnom = 30.0 if intended else REFERENCE
    if kind == "generic_pd":
        width = DIFFUSION_W + 2 * 0.002
        return [(sheet * DIFFUSION_L / width, 1.259e-3, 2.204e-6, tnom)]
    width = DIFFUSION_W + 2 * 0.0085
    return [(sheet * DIFFUSION_L / width, 1.422e-3, 6.569e-7, tnom)]


def hand(kind, corner, intended=False):
    total = np.zeros_like(GRID)
    for value, tc1, tc2, tnom in parts(kind, corner, intended):
        delta = GRID - tnom
        total += value * (1 + tc1 * delta + tc2 * delta**2)
    return quadratic(GRID, total)


def deviation(temperature, resistance, tc1):
    r27 = at(temperature, resistance, REFERENCE)
    return 100 * ((1 + tc1 * (temperature - REFERENCE)) * r27 / resistance - 1)


def centred(temperature, resistance, around):
    candidates = around + np.arange(-2e-4, 2e-4, 1e-8)
    worst = [np.max(np.abs(deviation(temperature, resistance, tc1))) for tc1 in candidates]
    return candidates[int(np.argmin(worst))]


def ptat_ratio(tc1):
    share = tc1 * (KELVIN + REFERENCE)
    return share / (1 - share)


def main(build):
    build = Path(build)
    sweeps = {corner: read(build / corner / "single.txt") for corner in CORNERS}

    # fitted against hand
    rows = []
    fits = {}
    for kind in TYPES:
        for corner in CORNERS:
            temperature = sweeps[corner]["temp-sweep"]
            r27, tc1, tc2, error = quadratic(temperature, sweeps[corner][kind])
            fits[kind, corner] = (tc1, tc2)
            hand_r27, hand_tc1, hand_tc2, _ = hand(kind, corner)
            rows.append([kind, corner, f"{r27:.1f}", f"{hand_r27:.1f}",
                         f"{tc1 * 1e3:+.4f}", f"{hand_tc1 * 1e3:+.4f}",
                         f"{tc2 * 1e6:+.4f}", f"{hand_tc2 * 1e6:+.4f}",
                         f"{error * 1e6:.3f}"])
    table("fitted tc1 and tc2 against the kit's model equations in closed form",
          ["type", "corner", "R27 sim", "R27 hand", "tc1 fit e-3", "tc1 hand e-3",
           "tc2 fit e-6", "tc2 hand e-6", "fit error ppm"], rows)

    # as the kit intends
    rows = []
    for kind in ["xhigh_po", "generic_pd", "generic_nd"]:
        for corner in CORNERS:
            _, tc1, tc2, _ = hand(kind, corner, intended=True)
            rows.append([kind, corner, f"{tc1 * 1e3:+.4f}", f"{tc2 * 1e6:+.4f}"])
    table("kit as intended (xhigh_po body coefficient applied, diffusion at tref = 30), about 27 C",
          ["type", "corner", "tc1 e-3", "tc2 e-6"], rows)

    # resistance at three temperatures
    rows = []
    for corner in CORNERS:
        temperature = sweeps[corner]["temp-sweep"]
        for kind in TYPES:
            values = [at(temperature, sweeps[corner][kind], value) for value in (-40, 27, 125)]
            rows.append([kind, corner] + [f"{value:.2f}" for value in values]
                        + [f"{100 * (values[0] / values[1] - 1):+.3f}",
                           f"{100 * (values[2] / values[1] - 1):+.3f}"])
    table("single resistors (Ohm)",
          ["type", "corner", "-40 C", "27 C", "125 C", "-40 C %", "125 C %"], rows)

    # two resistors, one with a voltage term
    pair = read(build / "nom" / "equation.txt")
    rows = []
    for name in ["r_plain", "r_equation"]:
        values = [at(pair["temp-sweep"], pair[name], value) for value in (-40, 27, 125)]
        rows.append([name] + [f"{value:.1f}" for value in values]
                    + [f"{100 * (values[0] / values[1] - 1):+.2f}",
                       f"{100 * (values[2] / values[1] - 1):+.2f}"])
    table("xhigh_po body model on a plain resistor and on one with a voltage term (Ohm)",
          ["resistor", "-40 C", "27 C", "125 C", "-40 C %", "125 C %"], rows)

    # residual of high_po after a first-order cancellation
    nominal = fits["high_po", "nom"][0]
    temperature = sweeps["nom"]["temp-sweep"]
    tilted = centred(temperature, sweeps["nom"]["high_po"], nominal)
    rows = []
    for corner in CORNERS:
        resistance = sweeps[corner]["high_po"]
        row = [corner]
        for tc1 in (nominal, fits["high_po", corner][0], tilted):
            values = deviation(temperature, resistance, tc1)
            row += [f"{values.max():+.3f}", f"{values.min():+.3f}"]
        rows.append(row)
    table("high_po residual of Ic / Vth over -40 to 125 C against 27 C (%)",
          ["corner", "nominal max", "nominal min", "own max", "own min",
           "tilted max", "tilted min"], rows)

    rows = [["nominal fit", f"{nominal * 1e3:+.4f}", f"{ptat_ratio(nominal):.3f}"],
            ["tilted at nom", f"{tilted * 1e3:+.4f}", f"{ptat_ratio(tilted):.3f}"]]
    for corner in CORNERS:
        tc1 = fits["high_po", corner][0]
        rows.append([f"own fit, {corner}", f"{tc1 * 1e3:+.4f}", f"{ptat_ratio(tc1):.3f}"])
    table("cancelling tc1 and the PTAT to reference current ratio that gives it",
          ["cancellation", "tc1 e-3", "PTAT ratio"], rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fit.py BUILD")
    main(sys.argv[1])
