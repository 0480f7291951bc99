#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

# the shared table printer lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tables import table

TEMPERATURES = [float(t) for t in range(-40, 126, 5)] + [27.0]
CORNERS = ["tt", "ss", "ff"]
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# element and core
D1_UNITS = 3
RATIO = 8
UNIT_CURRENT = 0.11e-6
OUTPUT_MIRROR = 6
R3_UNITS = 7
SEARCH = range(8, 14)
UNIT_OHM = 19.0e3

# the best pair of the search (13 and 55 units) reads 1.1 ppm/C less at tt
# and carries 26 % less current
CHOSEN_R0_UNITS = 10
CHOSEN_R1_UNITS = 41

# sky130 rules and library spacings for the well plan (um)
DIFFUSION_SPACING = 0.27
TAP_GAP = 0.5
TAP_WIDTH = 0.6
TAP_TO_NWELL = 0.13
NWELL_INSIDE_DNWELL = 1.03
NWELL_OUTSIDE_DNWELL = 0.4
DNWELL_SPACING = 6.3

UNIT_DEVICE = "sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"
RESISTOR = "sky130_fd_pr__res_high_po_0p69 l=39.3 mult=1"
DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"


def fail(message):
    sys.exit(f"study.py: {message}")


def read(path, width=None):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        fail(f"{path}: {error}")
    if data.shape[1] != len(names) or (width and data.shape[0] != width):
        fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not as expected")
    table = {name: data[:, column] for column, name in enumerate(names)}
    if sorted(set(table["temperature"])) != sorted(TEMPERATURES):
        fail(f"{path}: temperatures are not -40 to 125 C in 5 C steps and 27 C")
    return table


def thermal(temperature):
    return BOLTZMANN_OVER_Q * (temperature + KELVIN)


# well plan

def unit_footprint(path):
    boxes = {}
    for line in Path(path).read_text().splitlines():
        name, *values = line.split()
        boxes[name] = [float(value) for value in values]
    if set(boxes) != {"bbox", "ndiff", "poly", "metal1"} or any(len(b) != 4 for b in boxes.values()):
        fail(f"{path}: not a unit footprint")
    x0, y0, x1, y1 = boxes["bbox"]
    return x1 - x0, y1 - y0


def well(units, footprint):
    width, height = footprint
    row = units * width + (units - 1) * DIFFUSION_SPACING
    margin = TAP_GAP + TAP_WIDTH + TAP_TO_NWELL + NWELL_INSIDE_DNWELL
    return row + 2 * margin, height + 2 * margin


def node_wells(footprint):
    slot = well(RATIO * D1_UNITS // 2, footprint)
    smaller = well(8, footprint)
    return {
        "equal": {"x": [slot, slot], "d2": [slot, slot]},
        "unequal": {"x": [well(D1_UNITS, footprint)], "d2": [slot, slot]},
        "smaller": {"x": [smaller, smaller], "d2": [slot, slot]},
    }


def area_perimeter(wells):
    return sum(w * h for w, h in wells), sum(2 * (w + h) for w, h in wells)


# generated decks

def chain(name, top, bottom, count):
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return [f"x{name}_{k} {nodes[k]} {nodes[k + 1]} 0 {RESISTOR}" for k in range(count)]


def core(prefix, r0_units, r1_units, diodes=None):
    x, y, d, vg, out = (f"{prefix}_{node}" for node in ["x", "y", "d", "vg", "out"])
    # the mirrors only source current, and the start-up source removes the
    # zero-current solution and gives below 1e-21 A at the operating point
    lines = [f"* core {prefix}: r0 of {r0_units} units, r1 and r2 of {r1_units}",
             f"e{prefix} {vg} 0 {x} {y} 1e6",
             f"b{prefix}_1 0 {x} i=1u*positive(v({vg}))",
             f"b{prefix}_2 0 {y} i=1u*positive(v({vg}))",
             f"b{prefix}_4 0 {out} i={OUTPUT_MIRROR}u*positive(v({vg}))",
             f"b{prefix}_start 0 {x} i=1u*exp(-positive(v({vg}))/0.02)",
             f"x{prefix}_d1 {x} {x} 0 {x} {UNIT_DEVICE} mult={D1_UNITS} m={D1_UNITS}",
             f"x{prefix}_d2 {d} {d} 0 {d} {UNIT_DEVICE} mult={D1_UNITS * RATIO} m={D1_UNITS * RATIO}"]
    lines += chain(f"{prefix}_r0", y, d, r0_units)
    lines += chain(f"{prefix}_r1", x, "0", r1_units)
    lines += chain(f"{prefix}_r2", y, "0", r1_units)
    lines += chain(f"{prefix}_r3", out, "0", R3_UNITS)
    for node, (area, perimeter) in (diodes or {}).items():
        target = x if node == "x" else d
        lines.append(f"x{prefix}_leak_{node} 0 {target} {DIODE} area={area:.2f} perim={perimeter:.2f}")
    lines.append(f".nodeset v({vg})=0.75 v({x})=0.3 v({y})=0.3 v({d})=0.27")
    return lines


def deck(title, cores, output, extra=()):
    # the default reltol of 1e-3 moves VREF at 125 C by up to 0.3 mV
    lines = [title, ".include models.spice", ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
             ".func positive(v) {(v + sqrt(v * v + 4e-8)) / 2}", ""]
    vectors = []
    for prefix, body in cores:
        lines += body + [""]
        vectors += [f"v({prefix}_out)", f"v({prefix}_vg)", f"v({prefix}_x)-v({prefix}_y)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              "foreach temperature " + " ".join(f"{t:g}" for t in TEMPERATURES),
              "  option temp=$temperature", "  op", "  let temperature = $temperature",
              f"  wrdata {output} temperature {' '.join(vectors + list(extra))}",
              "  unset wr_vecnames", "end", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(r0_units):
    low, high = math.floor(3.6 * r0_units), math.ceil(4.6 * r0_units)
    cores = [(f"c{r1}", core(f"c{r1}", r0_units, r1)) for r1 in range(low, high + 1)]
    return deck(f"ideal-amplifier cores with r0 of {r0_units} units", cores, "search.txt")


def wells_deck(r0_units, r1_units, footprint):
    cores = [("plain", core("plain", r0_units, r1_units))]
    extra = []
    for plan, nodes in node_wells(footprint).items():
        diodes = {node: area_perimeter(wells) for node, wells in nodes.items()}
        cores.append((plan, core(plan, r0_units, r1_units, diodes)))
        extra += [f"@d.x{plan}_leak_{node}.d{DIODE}[id]" for node in nodes]
    return deck(f"cores with r0 of {r0_units} and r1 of {r1_units} units, with and without ps2dn",
                cores, "wells.txt", extra)


# results

def box(values, temperature):
    at27 = values[temperature == 27.0][0]
    return (values.max() - values.min()) / (at27 * 165.0) * 1e6


def at(values, temperature, value):
    return values[temperature == value][0]


def search_results(build):
    results = []
    for r0_units in SEARCH:
        data = read(build / "tt" / f"search_{r0_units}" / "search.txt", len(TEMPERATURES))
        temperature = data["temperature"]
        prefixes = sorted({name[2:].split("_")[0] for name in data if name.startswith("v(c")})
        for prefix in prefixes:
            vref = data[f"v({prefix}_out)"]
            current = data[f"v({prefix}_vg)"] * 1e-6
            offset = data[f"v({prefix}_x)-v({prefix}_y)"]
            if current.min() < 0.1e-6 or np.abs(offset).max() > 1e-4:
                fail(f"core {prefix} with r0 of {r0_units} units left its operating point")
            results.append((r0_units, int(prefix[1:]), box(vref, temperature),
                            at(current, temperature, 27.0), at(vref, temperature, 27.0)))
    return results


def best(build):
    return min(search_results(build), key=lambda result: result[2])[:2]


def slope_at(voltage, current, target):
    index = np.searchsorted(current, target)
    if index == 0 or index >= len(current):
        fail(f"current {target} outside the sweep")
    low, high = index - 1, index
    fraction = (math.log(target) - math.log(current[low])) / (math.log(current[high]) - math.log(current[low]))
    terminal = voltage[low] + fraction * (voltage[high] - voltage[low])
    decade = (voltage[high] - voltage[low]) / (math.log10(current[high]) - math.log10(current[low]))
    return terminal, decade


def report(build):
    footprint = unit_footprint(build / "unit.txt")

    # ps2dn
    rows = []
    for corner in CORNERS:
        data = read(build / corner / "junction.txt", len(TEMPERATURES))
        for temperature in (-40.0, 27.0, 85.0, 125.0):
            rows.append([corner, f"{temperature:g}",
                         f"{at(data['per_area'], data['temperature'], temperature) * 1e12:.4g}",
                         f"{at(data['per_perim'], data['temperature'], temperature) * 1e12:.4g}"])
    table("ps2dn leakage at 0.4 V reverse, area 1000 with perim ~0 and the reverse, divided by 1000",
          ["corner", "T C", "pA per area unit", "pA per perim unit"], rows)

    # element i-v
    elements = {corner: read(build / corner / "element.txt") for corner in CORNERS}
    rows = []
    for corner in CORNERS:
        data = elements[corner]
        for temperature in (-40.0, 27.0, 125.0):
            pick = data["temperature"] == temperature
            voltage, current = data["v-sweep"][pick], data["wide"][pick]
            cells = []
            for target in (0.01e-6, 0.03e-6, 0.11e-6, 0.33e-6, 1e-6):
                terminal, decade = slope_at(voltage, current, target)
                cells += [f"{terminal * 1e3:.1f}", f"{decade * 1e3:.1f}"]
            rows.append([corner, f"{temperature:g}"] + cells)
    table("unit w 20 l 1, terminal voltage (mV) and slope (mV/dec) at 0.01, 0.03, 0.11, 0.33 and 1 uA",
          ["corner", "T C", "V 0.01", "S 0.01", "V 0.03", "S 0.03", "V 0.11", "S 0.11",
           "V 0.33", "S 0.33", "V 1", "S 1"], rows)

    # slope against the subthreshold factor
    rows = []
    for corner in CORNERS:
        data = elements[corner]
        pick = data["temperature"] == 27.0
        _, simulated = slope_at(data["v-sweep"][pick], data["wide"][pick], UNIT_CURRENT)
        op = read_op(build / corner / "slope.txt")
        vt = thermal(27.0)
        factor = op["id"] / (op["gm"] * vt)
        body = op["gmbs"] / op["gm"]
        effective = factor / (1 + body)
        rows.append([corner, f"{op['v'] * 1e3:.2f}", f"{op['id'] * 1e9:.2f}", f"{op['ibs'] * 1e9:.3f}",
                     f"{op['gm'] * 1e6:.4f}", f"{op['gmbs'] * 1e6:.4f}", f"{op['gds'] * 1e9:.2f}",
                     f"{factor:.4f}", f"{body:.4f}", f"{effective:.4f}",
                     f"{math.log(10) * vt * effective * 1e3:.2f}", f"{simulated * 1e3:.2f}",
                     f"{math.log(10) * vt * factor * 1e3:.2f}"])
    table("slope at 0.11 uA and 27 C: n = Id / (gm Vt), body = gmbs / gm, hand = ln10 Vt n / (1 + body)",
          ["corner", "V mV", "id nA", "ibs nA", "gm uS", "gmbs uS", "gds nS", "n", "body",
           "n eff", "hand mV/dec", "sim mV/dec", "n Vt ln10"], rows)

    # difference voltage
    rows = []
    for corner in CORNERS:
        data = read(build / corner / "difference.txt", len(TEMPERATURES))
        temperature = data["temperature"]
        order = np.argsort(temperature)
        for name in [n for n in data if n.endswith("_n1)")]:
            stem = name[2:-4]
            width, current = stem.split("_")
            if corner != "tt" and (width, current) != ("w20", "0p11"):
                continue
            for ratio in (6, 8, 12):
                delta = data[name] - data[f"v({stem}_n{ratio})"]
                fit = np.polyfit(temperature[order], delta[order], 1)
                residual = delta[order] - np.polyval(fit, temperature[order])
                ideal = thermal(27.0) * math.log(ratio)
                rows.append([corner, width[1:], current.replace("p", "."), ratio,
                             f"{at(delta, temperature, -40.0) * 1e3:.2f}",
                             f"{at(delta, temperature, 27.0) * 1e3:.2f}",
                             f"{at(delta, temperature, 125.0) * 1e3:.2f}",
                             f"{ideal * 1e3:.2f}", f"{fit[0] * 1e6:.1f}",
                             f"{(residual.max() - residual.min()) * 1e3:.3f}"])
    table("difference voltage D1 - D2 at equal element current (mV), slope of a line fit, and its residual span",
          ["corner", "w", "uA per D1 unit", "N", "-40 C", "27 C", "125 C", "kT/q ln N",
           "uV/K", "residual mV"], rows)

    # ideal-amplifier core
    results = search_results(build)
    rows = []
    for r0_units in SEARCH:
        mine = sorted([r for r in results if r[0] == r0_units], key=lambda r: r[2])
        for r0, r1, tc, current, vref in sorted(mine[:3], key=lambda r: r[1]):
            rows.append([r0, r1, f"{r1 / r0:.4f}", f"{r0 * UNIT_OHM / 1e6:.3f}", f"{r1 * UNIT_OHM / 1e6:.3f}",
                         f"{tc:.1f}", f"{current * 1e6:.4f}", f"{vref:.4f}"])
    table(f"tt core, D1 of {D1_UNITS} and D2 of {D1_UNITS * RATIO}, R3 of {R3_UNITS} units at {OUTPUT_MIRROR} times the branch current, three best R1 per R0",
          ["R0 units", "R1 units", "R1/R0", "R0 MOhm", "R1 MOhm", "box ppm/C", "branch uA at 27", "VREF V at 27"], rows)
    r0_best, r1_best = best(build)
    print(f"best: r0 = {r0_best} units, r1 = r2 = {r1_best} units")
    print(f"chosen: r0 = {CHOSEN_R0_UNITS} units, r1 = r2 = {CHOSEN_R1_UNITS} units\n")

    # well plan and leakage
    rows = []
    plans = node_wells(footprint)
    for plan, nodes in plans.items():
        for node, wells in nodes.items():
            area, perimeter = area_perimeter(wells)
            sizes = ", ".join(f"{w:.2f} x {h:.2f}" for w, h in wells)
            rows.append([plan, node, sizes, f"{area:.1f}", f"{perimeter:.2f}"])
    table(f"deep n-wells per node, unit footprint {footprint[0]:.2f} x {footprint[1]:.2f} um",
          ["plan", "node", "wells (um)", "area um2", "perimeter um"], rows)

    rows = []
    for corner in CORNERS:
        data = read(build / corner / "wells.txt", len(TEMPERATURES))
        temperature = data["temperature"]
        plain = data["v(plain_out)"]
        for plan in plans:
            leak = {node: -at(data[f"@d.x{plan}_leak_{node}.d{DIODE}[id]"], temperature, 125.0)
                    for node in ("x", "d2")}
            vref = data[f"v({plan}_out)"]
            current = data[f"v({plan}_vg)"] * 1e-6
            rows.append([corner, plan, f"{leak['x'] * 1e9:.3f}", f"{leak['d2'] * 1e9:.3f}",
                         f"{(leak['d2'] - leak['x']) * 1e9:+.3f}", f"{leak['d2'] / leak['x']:.3f}",
                         f"{at(current, temperature, 125.0) * 1e6:.4f}",
                         f"{(at(vref, temperature, 125.0) - at(plain, temperature, 125.0)) * 1e3:+.3f}",
                         f"{box(plain, temperature):.1f}", f"{box(vref, temperature):.1f}"])
    table(f"ps2dn leakage at 125 C (nA) and its effect on the core with r0 {CHOSEN_R0_UNITS} and r1 {CHOSEN_R1_UNITS} units",
          ["corner", "plan", "X nA", "D2 nA", "D2 - X nA", "D2 / X", "branch uA", "VREF shift mV",
           "box without", "box with"], rows)


def read_op(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = [float(value) for value in lines[1].split()]
    if len(names) != len(values):
        fail(f"{path}: not an operating point")
    return dict(zip(names, values))


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "search":
        sys.stdout.write(search_deck(int(arguments[1])))
    elif len(arguments) == 2 and arguments[0] == "wells":
        build = Path(arguments[1])
        sys.stdout.write(wells_deck(CHOSEN_R0_UNITS, CHOSEN_R1_UNITS, unit_footprint(build / "unit.txt")))
    elif len(arguments) == 2 and arguments[0] == "report":
        report(Path(arguments[1]))
    else:
        fail("usage: study.py search R0_UNITS | wells BUILD | report BUILD")


if __name__ == "__main__":
    main(sys.argv[1:])
