#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# the shared table printer lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tables import table

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# process, vdd, temperature and passive corner
CORNERS = {
    "tt": ("tt", 1.8, 27, None),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 125, "low"),
    "ff_hot_low": ("ff", 1.62, 125, "high"),
    "ss_cold_high": ("ss", 1.98, -40, "low"),
}

# mismatch groups by instance name, the rest holds every other instance
GROUPS = {
    "pair": ["MPX", "MPY"],
    "amplifier": ["MFX", "MFY", "MCX", "MCY", "MLX", "MLY", "RSFX", "RSFY", "RLX", "RLY"],
    "core": ["M1", "M2", "M3", "M4", "MI", "RS1", "RS2", "RS4", "RSI", "R0", "R1", "R2", "R3",
             "MD1", "MD2", "MDX"],
}
GROUP_TITLES = {
    "pair": "input pair",
    "amplifier": "folding and load",
    "core": "core",
    "rest": "rest (bias, tail, kick)",
}
BUDGET = {"pair": "about 0.42", "amplifier": "at most 0.3", "core": "0.46", "rest": ""}
BUDGET_TOTAL = "about 0.7"

MODEL_FILES = [
    "continuous/models_fet.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "continuous/models_diodes.spice",
    "rescap/sky130_fd_pr__model__res.model.spice",
]
MATCHED = "_matched"

TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
STARTUP_VARIANTS = [
    ("vref_schematic", "schematic"),
    ("vref_no_m3", "without M3"),
    ("vref_no_mk", "without MK"),
    ("vref_no_start", "without M3 and MK"),
]
SAMPLES = 300

# hand figure of the injection run
SLOPE_PER_DECADE = 71.8e-3
START_SHARE = 0.125
OUTPUT_RATIO = 3
R0_UNITS = 10
R1_UNITS = 40
R3_UNITS = 15
INJECTED = 10e-9


def fail(message):
    sys.exit(f"review.py: {message}")


# corner header, written as sign-off writes its own

def header(corner, mismatch):
    if corner not in CORNERS:
        fail(f"unknown corner {corner}")
    process, vdd, temperature, passives = CORNERS[corner]
    title = f"* run at {process}, {vdd:g} V, {temperature} C"
    if passives:
        title += f", res {passives}, cap {passives}"
        resistor = capacitor = f"_{passives}"
        rescap = f"res_{passives}__cap_{passives}"
    else:
        resistor = capacitor = "_nom"
        rescap = "res_typical__cap_typical"
    lines = [title,
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res{resistor}.spice",
                 f"continuous/parameters_cap{capacitor}.spice",
                 "continuous/models_global.spice",
                 "continuous/models_fet.spice",
                 "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice",
                 f"corners/{process}.spice",
                 f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice",
                 f"rescap/{rescap}__lin.spice"]:
        path = LIBRARY / name
        if not path.is_file():
            fail(f"{path} is missing")
        lines.append(f".include {path}")
    lines += [f".temp {temperature}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


# netlist variants

def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    subckts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or lines[subckts[0]].split()[1] != "bandgap":
        fail(f"{path} does not hold exactly the subcircuit bandgap")
    instances = []
    for line in lines[subckts[0] + 1:ends[0]]:
        if line.startswith("+"):
            if not instances:
                fail(f"{path}: continuation before the first instance")
            instances[-1][1].append(line)
        elif line.strip() and not line.startswith("*"):
            instances.append([line.split(), []])
    return lines[subckts[0]].split()[2:], instances


def base_name(fields):
    return re.sub(r"\[\d+\]$", "", fields[0][1:]).upper()


def find(instances, name):
    found = [fields for fields, _ in instances if base_name(fields) == name]
    if not found:
        fail(f"no instance {name} in the netlist")
    return found


def replace_node(fields, position, old, new):
    if fields[position] != old:
        fail(f"{fields[0]} has {fields[position]} where {old} was expected")
    fields[position] = new


def group_of(name):
    for group, members in GROUPS.items():
        if name in members:
            return group
    return "rest"


def device_models(instances):
    models = set()
    for fields, _ in instances:
        if fields[0][0] in "Xx":
            models.update(field for field in fields[1:] if field.startswith("sky130_fd_pr__"))
    return models


def variant(path, name, edits):
    ports, instances = read_netlist(path)
    for members in GROUPS.values():
        for member in members:
            find(instances, member)

    for edit in edits:
        if edit in ("no_m3", "no_mk", "no_wells"):
            drop = {"no_m3": {"M3"}, "no_mk": {"MK"}, "no_wells": {"DW1", "DW2"}}[edit]
            for member in drop:
                find(instances, member)
            instances = [item for item in instances if base_name(item[0]) not in drop]
        elif edit == "offset":
            # gate of MPX on its own node, the deck puts the offset source between it and x
            replace_node(find(instances, "MPX")[0], 2, "x", "xg")
        elif edit == "split":
            # amplifier output on vgo, mirror gates, MS, MK and CC stay on vg
            for member in ("MCX", "MLX"):
                replace_node(find(instances, member)[0], 1, "vg", "vgo")
        elif edit.startswith("only_"):
            kept = edit[5:]
            if kept not in GROUP_TITLES:
                fail(f"unknown group {kept}")
            matched = matched_models(device_models(instances))
            for fields, _ in instances:
                if group_of(base_name(fields)) != kept:
                    for k, field in enumerate(fields):
                        if field in matched:
                            fields[k] = field + MATCHED
        else:
            fail(f"unknown edit {edit}")

    lines = [f"* bandgap with {' '.join(edits) or 'no change'}",
             f".subckt {name} {' '.join(ports)}"]
    for fields, more in instances:
        lines += [" ".join(fields)] + more
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# kit subcircuits with mismatch off

def definitions():
    found = {}
    for name in MODEL_FILES:
        path = LIBRARY / name
        if not path.is_file():
            fail(f"{path} is missing")
        body = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                body = [line]
                subckt = words[1]
            elif body is not None:
                body.append(line)
                if words and words[0].lower() == ".ends":
                    found.setdefault(subckt, body)
                    body = None
    return found


def calls(body):
    names = set()
    for line in body[1:]:
        words = line.split()
        if words and words[0][0] in "xX":
            names.update(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
    return names


def matched_models(models):
    library = definitions()
    needed = {}

    def visit(model):
        if model in needed:
            return needed[model]
        if model not in library:
            fail(f"no definition of {model} in the kit")
        body = library[model]
        own = any("MC_MM_SWITCH" in line for line in body)
        inner = [visit(name) for name in calls(body)]
        needed[model] = own or any(inner)
        return needed[model]

    for model in models:
        visit(model)
    return {model for model, flag in needed.items() if flag}


def matched_copies(netlist):
    _, instances = read_netlist(netlist)
    library = definitions()
    text = []
    for model in sorted(matched_models(device_models(instances))):
        body = library[model]
        inner = matched_models(calls(body))
        text.append(f"* {model} with mismatch off")
        for line in body:
            words = line.split()
            if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1:
                line = line.replace(model, model + MATCHED, 1)
            elif words and words[0][0] in "xX":
                line = " ".join(word + MATCHED if word in inner else word for word in words)
            text.append(line.replace("MC_MM_SWITCH", "0"))
        text.append("")
    return "\n".join(text)


# tables


def figures(path, names):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            fail(f"{path}: {name} is not finite")
    return values


def columns(path, rows=None):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        fail(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        fail(f"{path}: {error}")
    if data.shape[1] != len(names) or (rows is not None and data.shape[0] != rows):
        fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not as expected")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def sweep(path):
    data = columns(path, len(TEMPERATURES))
    if not np.allclose(data["temp-sweep"], TEMPERATURES):
        fail(f"{path}: temperatures are not -40 to 125 C in 5 C steps")
    return data


def at(temperature, values, point):
    return float(np.interp(point, temperature, values))


def box(temperature, values):
    return (values.max() - values.min()) / (at(temperature, values, 27.0) * 165.0) * 1e6


def operating(values, path):
    if values.min() < 0.5 or values.max() > 0.9:
        fail(f"{path}: VREF from {values.min():.3f} to {values.max():.3f} V, not at its operating point")


def injection_report(build):
    names = ["vref_base", "vref_x", "vref_y", "shift_x", "shift_y", "vx", "vy", "m1", "m2", "m3", "m4",
             "unit_ohm"]
    value = figures(build / "injection" / "injection.log", names)

    # small-signal core with an ideal amplifier, V(X) = V(Y)
    unit = value["unit_ohm"]
    r0, r1, r3 = R0_UNITS * unit, R1_UNITS * unit, R3_UNITS * unit
    current = value["m2"]
    voltage = value["vx"]
    slope = SLOPE_PER_DECADE / math.log(10)
    d1 = (1 + START_SHARE) * current - voltage / r1
    d2 = current - voltage / r1
    rd1, rd2 = slope / d1, slope / d2
    g_y = 1 / r1 + 1 / (r0 + rd2)
    g_x = 1 / r1 + 1 / rd1
    gain = OUTPUT_RATIO * r3
    via_x = gain * g_y / (g_x - (1 + START_SHARE) * g_y)
    via_y = -gain / (1 - (1 + START_SHARE) * g_y / g_x)

    print("Run 1, hand figure for 10 nA at X and at Y")
    steps = [
        f"unit resistor {unit / 1e3:.3f} kOhm, R0 = {R0_UNITS} units = {r0 / 1e3:.1f} kOhm, "
        f"R1 = R2 = {R1_UNITS} units = {r1 / 1e3:.1f} kOhm, R3 = {R3_UNITS} units = {r3 / 1e3:.1f} kOhm",
        f"I = I(M2) = {current * 1e6:.4f} uA, V(X) = {voltage * 1e3:.2f} mV, "
        f"M1+M3 carry (1 + {START_SHARE}) I = {(1 + START_SHARE) * current * 1e6:.4f} uA",
        f"I(D1) = (1 + {START_SHARE}) I - V/R1 = {(1 + START_SHARE) * current * 1e6:.4f} - "
        f"{voltage / r1 * 1e6:.4f} = {d1 * 1e6:.4f} uA",
        f"I(D2) = I - V/R2 = {current * 1e6:.4f} - {voltage / r1 * 1e6:.4f} = {d2 * 1e6:.4f} uA",
        f"S / ln 10 = {SLOPE_PER_DECADE * 1e3:.1f} / 2.3026 = {slope * 1e3:.2f} mV per e-fold",
        f"r1 = {slope * 1e3:.2f} mV / {d1 * 1e6:.4f} uA = {rd1 / 1e3:.2f} kOhm, "
        f"r2 = {slope * 1e3:.2f} mV / {d2 * 1e6:.4f} uA = {rd2 / 1e3:.2f} kOhm",
        f"G_X = 1/R1 + 1/r1 = {1 / r1 * 1e6:.4f} + {1 / rd1 * 1e6:.4f} = {g_x * 1e6:.4f} uS",
        f"G_Y = 1/R2 + 1/(R0 + r2) = {1 / r1 * 1e6:.4f} + {1 / (r0 + rd2) * 1e6:.4f} = {g_y * 1e6:.4f} uS",
        f"into X: dI = G_Y d / (G_X - (1 + {START_SHARE}) G_Y) = "
        f"{g_y * 1e6:.4f} / ({g_x * 1e6:.4f} - {(1 + START_SHARE) * g_y * 1e6:.4f}) d = "
        f"{via_x / gain:.4f} d",
        f"into Y: dI = -d / (1 - (1 + {START_SHARE}) G_Y / G_X) = "
        f"-d / (1 - {(1 + START_SHARE) * g_y / g_x:.4f}) = {via_y / gain:.4f} d",
        f"dVREF = {OUTPUT_RATIO} R3 dI = {gain / 1e3:.1f} kOhm dI, so {via_x / 1e3:.1f} kOhm into X "
        f"and {via_y / 1e3:.1f} kOhm into Y",
    ]
    for step in steps:
        print("  " + step)
    print()

    share = (value["m1"] + value["m3"]) / value["m2"] - 1
    rows = []
    for node, hand in (("x", via_x * INJECTED), ("y", via_y * INJECTED)):
        shift = value[f"shift_{node}"]
        rows.append([node.upper(), f"{value['vref_base']:.6f}", f"{value[f'vref_{node}']:.6f}",
                     f"{shift * 1e3:+.3f}", f"{hand * 1e3:+.3f}", f"{shift / hand:.3f}",
                     f"{shift / INJECTED * 1e-6:+.3f}"])
    table("Run 1, VREF with 10 nA injected, tt, 1.8 V, 27 C",
          ["node", "VREF without (V)", "VREF with (V)", "shift (mV)", "hand (mV)",
           "simulated / hand", "mV per nA"], rows)
    table("Run 1, mirror currents at the operating point",
          ["I(M1) (uA)", "I(M3) (uA)", "I(M2) (uA)", "I(M4) (uA)", "(M1+M3)/M2 - 1", "M4/M2"],
          [[f"{value['m1'] * 1e6:.4f}", f"{value['m3'] * 1e6:.4f}", f"{value['m2'] * 1e6:.4f}",
            f"{value['m4'] * 1e6:.4f}", f"{share * 100:.2f} %", f"{value['m4'] / value['m2']:.4f}"]])


def startup_report(build):
    path = build / "startup" / "tempco.txt"
    data = sweep(path)
    temperature = data["temp-sweep"]
    rows = []
    for column, title in STARTUP_VARIANTS:
        vref = data[f"v({column})"]
        operating(vref, path)
        rows.append([title] + [f"{at(temperature, vref, point):.6f}" for point in (-40, 27, 125)]
                    + [f"{box(temperature, vref):.2f}"])
    table("Run 2, tempco with and without the start-up devices, tt, 1.8 V",
          ["variant", "VREF -40 C (V)", "VREF 27 C (V)", "VREF 125 C (V)", "box (ppm/C)"], rows)


def wells_report(build):
    path = build / "wells" / "wells.txt"
    data = sweep(path)
    temperature = data["temp-sweep"]
    rows = []
    for column, title in (("vref_with", "with DW1, DW2"), ("vref_without", "without")):
        vref = data[f"v({column})"]
        operating(vref, path)
        rows.append([title, f"{at(temperature, vref, 27):.6f}", f"{at(temperature, vref, 125):.6f}",
                     f"{box(temperature, vref):.2f}"])
    difference = at(temperature, data["v(vref_with)"] - data["v(vref_without)"], 125)
    table("Run 3, tempco with and without the ps2dn diodes, tt, 1.8 V, gmin 1e-21, reltol 1e-6",
          ["variant", "VREF 27 C (V)", "VREF 125 C (V)", "box (ppm/C)"], rows)
    diode = "dsky130_fd_pr__model__parasitic__diode_ps2dn[id]"
    leak_x = -at(temperature, data[f"@d.xwith.xdw1.{diode}"], 125)
    leak_d2 = -at(temperature, data[f"@d.xwith.xdw2.{diode}"], 125)
    table("Run 3, difference and diode leakage at 125 C",
          ["with - without (mV)", "limit (mV)", "DW1 on X (nA)", "DW2 on D2 node (nA)", "DW2 / DW1"],
          [[f"{difference * 1e3:+.3f}", "0.5", f"{leak_x * 1e9:.3f}", f"{leak_d2 * 1e9:.3f}",
            f"{leak_d2 / leak_x:.3f}"]])


def sigma_interval(sigma, count):
    # chi-square bounds for 95 %, normal approximation
    spread = 1.96 / math.sqrt(2 * (count - 1))
    return sigma / (1 + spread), sigma / (1 - spread)


def mismatch_report(build):
    _, instances = read_netlist(build / "netlist.spice")
    rest = sorted({base_name(fields) for fields, _ in instances if group_of(base_name(fields)) == "rest"})
    print(f"Run 4, the rest group holds {', '.join(rest)}")
    print()

    results = {}
    for group in ["all"] + list(GROUP_TITLES):
        path = build / "mismatch" / group / "vref.txt"
        data = columns(path, SAMPLES)
        if sorted(data["seed"].astype(int)) != list(range(1, SAMPLES + 1)):
            fail(f"{path}: seeds are not 1 to {SAMPLES}")
        vref = data["vref"][np.argsort(data["seed"])]
        operating(vref, path)
        results[group] = vref

    rows = []
    squares = 0.0
    for group, vref in results.items():
        mean, sigma = vref.mean(), vref.std(ddof=1)
        ratio = sigma / mean * 100
        low, high = sigma_interval(ratio, SAMPLES)
        if group != "all":
            squares += ratio ** 2
        title = "every device" if group == "all" else GROUP_TITLES[group]
        budget = BUDGET_TOTAL if group == "all" else BUDGET[group]
        rows.append([title, f"{mean:.5f}", f"{sigma * 1e3:.3f}", f"{ratio:.3f}",
                     f"{low:.3f} to {high:.3f}", budget])
    rows.append(["root sum of the four groups", "", "", f"{math.sqrt(squares):.3f}", "", ""])
    table(f"Run 4, VREF mismatch, tt, 1.8 V, 27 C, seeds 1 to {SAMPLES}",
          ["mismatch on", "mean (V)", "sigma (mV)", "sigma/mean (%)", "95 % interval (%)",
           "budget (%)"], rows)

    # a matched copy still draws its numbers, so a seed gives every device the same draw in every run
    deviation = {group: vref - vref.mean() for group, vref in results.items()}
    total = sum(deviation[group] for group in GROUP_TITLES)
    residual = deviation["all"] - total
    mean = results["all"].mean()
    table("Run 4, sum of the group deviations against every device on, sample by sample",
          ["sigma of the sum (%)", "rms of every device on minus the sum (mV)"],
          [[f"{total.std(ddof=1) / mean * 100:.3f}", f"{math.sqrt(np.mean(residual ** 2)) * 1e3:.4f}"]])
    groups = list(GROUP_TITLES)
    table("Run 4, sample correlation of the group deviations",
          [""] + groups,
          [[first] + [f"{np.corrcoef(deviation[first], deviation[second])[0, 1]:+.3f}" for second in groups]
           for first in groups])

    names = ["gain_schematic", "gain_no_m3", "vref_schematic", "vref_no_m3"]
    value = figures(build / "offset" / "offset.log", names)
    pair = results["pair"].std(ddof=1)
    table("Run 4, gain from an offset at the gate of MPX to VREF, tt, 1.8 V, 27 C",
          ["variant", "dVREF/dVos", "finding 17", "pair sigma / gain (mV)"],
          [["schematic", f"{value['gain_schematic']:+.3f}", "5.7",
            f"{pair / abs(value['gain_schematic']) * 1e3:.3f}"],
           ["without M3", f"{value['gain_no_m3']:+.3f}", "6.3", ""]])


def crossing(path):
    data = columns(path)
    frequency = data["frequency"]
    result = {}
    for method in ("blackman", "middlebrook"):
        magnitude = data[f"{method}_magnitude"]
        phase = data[f"{method}_phase"]
        below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
        if magnitude[0] <= 1 or len(below) == 0:
            fail(f"{path}: the {method} loop gain does not fall through 1")
        k = below[0]
        fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        crossover = math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        result[method] = (20 * math.log10(magnitude[0]), crossover, 180 + phase_at)
    return result


def loop_report(build):
    rows = []
    for corner in CORNERS:
        result = crossing(build / "loop" / corner / "loop.txt")
        blackman, middlebrook = result["blackman"], result["middlebrook"]
        rows.append([corner,
                     f"{blackman[0]:.2f}", f"{blackman[1] / 1e3:.2f}", f"{blackman[2]:.2f}",
                     f"{middlebrook[0]:.2f}", f"{middlebrook[1] / 1e3:.2f}", f"{middlebrook[2]:.2f}",
                     f"{middlebrook[2] - blackman[2]:+.3f}"])
    table("Run 5, loop gain by impedance at vg (Blackman) and by double injection at the amplifier "
          "output (Middlebrook)",
          ["corner", "B dc (dB)", "B fc (kHz)", "B pm (deg)", "M dc (dB)", "M fc (kHz)",
           "M pm (deg)", "M - B pm (deg)"], rows)


def report(build):
    build = Path(build)
    injection_report(build)
    startup_report(build)
    wells_report(build)
    mismatch_report(build)
    loop_report(build)


def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "header":
        corner = arguments[1]
        mismatch = arguments[2:] == ["mismatch"]
        if arguments[2:] not in ([], ["mismatch"]):
            fail("usage: review.py header CORNER [mismatch]")
        sys.stdout.write(header(corner, mismatch))
    elif len(arguments) >= 3 and arguments[0] == "netlist":
        sys.stdout.write(variant(arguments[1], arguments[2], arguments[3:]))
    elif len(arguments) == 2 and arguments[0] == "matched":
        sys.stdout.write(matched_copies(arguments[1]))
    elif len(arguments) == 2 and arguments[0] == "report":
        report(arguments[1])
    else:
        fail("usage: review.py header CORNER [mismatch] | netlist FILE NAME [EDIT...] | "
             "matched FILE | report BUILD")


if __name__ == "__main__":
    main(sys.argv[1:])
