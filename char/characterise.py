#!/usr/bin/env python3
# Cell characterisation on the extracted netlists

import argparse
import itertools
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from liberty import write_library  # noqa: E402
from waveform import MeasureError, charge, edge, read_waveforms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "char", "cells.toml")
LIMITS = os.path.join(ROOT, "signoff", "drape.limits.toml")
LIBRARY = os.path.join(ROOT, "cells", "library.toml")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
POWER_CLOCKS = ("VPC", "VPCB")

# Table indices: 20 to 80 % input transition in ns and output load in pF. A power clock has one
# transition, the 20 to 80 % time of its own 20 MHz sinusoid (10.24 ns), and the data inputs of
# power-clocked cells come from such outputs.
TABLES = {
    "cmos": ((0.02, 0.1, 0.3, 0.8, 2.0), (0.001, 0.005, 0.02, 0.06, 0.15)),
    "clock": ((10.24,), (0.001, 0.005, 0.02, 0.06, 0.15)),
    "data": ((0.3, 2.0, 10.24), (0.001, 0.01, 0.1)),
}
POINT_LIMIT = 5000

# The first edge starts after a precharging CLK edge at 0.2 ns
PRECHARGE_NS = 0.2
FIRST_EDGE_NS = 1.0
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 40.0
MAX_STEP_NS = 0.001
CAPACITANCE_SLEW_NS = 0.1
LEAKAGE_NS = 20.0


class CharError(Exception):
    pass


# Read the locked corners
def corners(path=LIMITS):
    with open(path, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise CharError(f"{path} names no corner")
    result = []
    for corner in found:
        if corner.get("process") not in SECTIONS:
            raise CharError(f"corner {corner.get('name')} has no process of {', '.join(SECTIONS)}")
        result.append({"name": corner["name"], "section": SECTIONS[corner["process"]],
                       "vdd": float(corner["vdd"]), "temp": float(corner["temp"])})
    return result


# Read the cells to characterise and check them against the library's list
def cell_specs(path=CELLS, library=LIBRARY):
    with open(path, "rb") as handle:
        specs = tomllib.load(handle)
    with open(library, "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    for name, spec in specs.items():
        if name not in listed:
            raise CharError(f"{name} of {path} is not a library cell")
        for key in ("inputs", "outputs", "arcs"):
            if key not in spec:
                raise CharError(f"{name} of {path} has no {key}")
        for arc in spec["arcs"]:
            for key in ("from", "to", "sense", "side", "edges"):
                if key not in arc:
                    raise CharError(f"{name}: an arc of {path} has no {key}")
            if arc["from"] not in spec["inputs"] or arc["to"] not in spec["outputs"]:
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} names a pin the cell lacks")
            driven = {arc["from"], arc.get("complement")} | {pin for side in sides(arc) for pin in side}
            if driven - {None} != set(spec["inputs"]):
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} drives {sorted(driven - {None})}, "
                                f"not every input of {sorted(spec['inputs'])}")
            if arc.get("table") == "clock" and arc["from"] not in POWER_CLOCKS:
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} is on the clock table but no power clock")
            if arc.get("table", "cmos") not in TABLES:
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} has table '{arc.get('table')}'")
            if arc.get("complement") and arc["complement"] not in spec["inputs"]:
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} has complement '{arc['complement']}'")
            if arc["edges"] not in ("both", "rise"):
                raise CharError(f"{name}: arc {arc['from']} to {arc['to']} has edges '{arc['edges']}'")
    return specs


# Read the port order of an extracted cell
def ports(netlist, cell):
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    raise CharError(f"{netlist} has no subcircuit {cell}")


# Count the simulation points of a plan: a table per arc, and a run per leakage state
def plan_points(specs, corner_count):
    per_corner = 0
    for spec in specs.values():
        for arc in spec.get("arcs", []):
            slews, loads = TABLES[arc.get("table", "cmos")]
            per_corner += len(slews) * len(loads) * len(sides(arc))
        per_corner += len(set(spec["inputs"]) - {arc["from"] for arc in spec.get("arcs", [])})
        if spec["outputs"]:
            per_corner += sum(1 for state in itertools.product((0, 1), repeat=len(spec["inputs"]))
                              if legal(dict(zip(spec["inputs"], state)), spec))
    return per_corner * corner_count


def within_budget(points):
    return points <= POINT_LIMIT


# Give the settling time after an edge for a load
def settle_ns(load_pf):
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf


# Write the shared head of a deck
def head(title, corner, netlist):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    return [title,
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner['section']}",
            f".temp {corner['temp']}",
            f".include {netlist}",
            f"Vvdd vdd 0 {corner['vdd']}",
            "Vvss vss 0 0"], [".control",
                              f"pre_osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi",
                              f"pre_osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi",
                              "set num_threads=1"]


# Give a side input its source
def side_source(pin, value, spec, vdd):
    node = pin.lower()
    if value and spec.get("precharge") == pin:
        start = PRECHARGE_NS
        return f"V{node} {node} 0 PWL(0 0 {start}n 0 {start + 0.02}n {vdd})"
    return f"V{node} {node} 0 {vdd if value else 0}"


# Connect the cell's ports to nodes of the same names, supplies to the deck's
def instance(cell, order):
    nodes = [{"VDD": "vdd", "VSS": "vss"}.get(port, port.lower()) for port in order]
    return f"Xdut {' '.join(nodes)} {cell}"


# Name a cell's power clock, or None for a cell on VDD alone
def power_clock(spec):
    clocks = [pin for pin in spec["inputs"] if pin in POWER_CLOCKS]
    return clocks[0] if clocks else None


# Record the power clock's voltage and current where it is not the arc's own pin
def clock_vectors(spec, arc):
    clock = power_clock(spec)
    if clock is None or clock == arc["from"]:
        return ""
    return f" v({clock.lower()}) i(v{clock.lower()})"


# Write the deck of one arc: every table point in one ngspice run, the related pin up then down
def arc_deck(cell, spec, arc, corner, netlist, order, folder):
    vdd = corner["vdd"]
    pin = arc["from"].lower()
    lines, control = head(f"char {cell} {arc['from']} to {arc['to']}", corner, netlist)
    lines += [".param ramp=1n t2=10n cload=1f",
              f"V{pin} {pin} 0 PWL(0 0 {FIRST_EDGE_NS}n 0 '{FIRST_EDGE_NS}n+ramp' {vdd} 't2' {vdd} 't2+ramp' 0)"]
    if arc.get("complement"):
        partner = arc["complement"].lower()
        lines.append(f"V{partner} {partner} 0 PWL(0 {vdd} {FIRST_EDGE_NS}n {vdd} '{FIRST_EDGE_NS}n+ramp' 0 "
                     f"'t2' 0 't2+ramp' {vdd})")
    lines += [side_source(name, value, spec, vdd) for name, value in arc["side"].items()]
    lines += [instance(cell, order), f"Cload {arc['to'].lower()} 0 {{cload}}"]
    points = []
    slews, loads = TABLES[arc.get("table", "cmos")]
    for slew, load in itertools.product(slews, loads):
        ramp = slew / 0.6
        second = FIRST_EDGE_NS + ramp + settle_ns(load)
        stop = second + ramp + settle_ns(load)
        step = max(MAX_STEP_NS, ramp / 500)
        path = os.path.join(folder, f"s{slew}_c{load}.txt")
        control += [f"alterparam ramp={ramp}n", f"alterparam t2={second}n", f"alterparam cload={load}p",
                    "reset", f"tran {step}n {stop}n 0 {step}n",
                    f"wrdata {path} v({pin}) v({arc['to'].lower()}) i(vvdd) i(v{pin})" + clock_vectors(spec, arc)]
        points.append({"slew": slew, "load": load, "ramp": ramp, "second": second, "stop": stop, "path": path})
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", points


# Tell whether a state keeps every dual-rail pair complementary
def legal(levels, spec):
    return all(levels[true] != levels[false] for true, false in spec.get("pairs", []))


# Give the other rail of a dual-rail pin, or None
def partner(pin, spec):
    for true, false in spec.get("pairs", []):
        if pin in (true, false):
            return false if pin == true else true
    return None


# Write the deck of one input's capacitance: the pin up and down, its other rail the other way,
# every other input low
def capacitance_deck(cell, spec, pin, corner, netlist, order, folder):
    vdd = corner["vdd"]
    ramp = CAPACITANCE_SLEW_NS / 0.6
    second = FIRST_EDGE_NS + ramp + SETTLE_NS
    stop = second + ramp + SETTLE_NS
    lines, control = head(f"char {cell} {pin} capacitance", corner, netlist)
    node = pin.lower()
    lines.append(f"V{node} {node} 0 PWL(0 0 {FIRST_EDGE_NS}n 0 {FIRST_EDGE_NS + ramp}n {vdd} "
                 f"{second}n {vdd} {second + ramp}n 0)")
    other = partner(pin, spec)
    for name in spec["inputs"]:
        if name == pin:
            continue
        if name == other:
            lines.append(f"V{name.lower()} {name.lower()} 0 PWL(0 {vdd} {FIRST_EDGE_NS}n {vdd} "
                         f"{FIRST_EDGE_NS + ramp}n 0 {second}n 0 {second + ramp}n {vdd})")
        else:
            lines.append(f"V{name.lower()} {name.lower()} 0 0")
    lines.append(instance(cell, order))
    path = os.path.join(folder, "capacitance.txt")
    control += [f"tran {MAX_STEP_NS}n {stop}n 0 {MAX_STEP_NS * 10}n", f"wrdata {path} v({node}) i(v{node})"]
    point = {"ramp": ramp, "second": second, "stop": stop, "path": path}
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", point


# Measure an input's charge over its swing on each edge, in pF
def measure_capacitance(point, pin, vdd):
    time_axis, waves = read_waveforms(point["path"], [pin.lower(), "source"])
    first = FIRST_EDGE_NS * 1e-9
    second = point["second"] * 1e-9
    ramp = point["ramp"] * 1e-9
    rise = charge(time_axis, waves["source"], first - 0.05e-9, first + ramp + 0.5e-9)
    fall = charge(time_axis, waves["source"], second - 0.05e-9, second + ramp + 0.5e-9)
    return {"rise": abs(rise) / vdd * 1e12, "fall": abs(fall) / vdd * 1e12}


# Write the deck of every leakage state of a cell
def leakage_deck(cell, spec, corner, netlist, order, folder):
    lines, control = head(f"char {cell} leakage", corner, netlist)

    # Settle each state with Gear integration, because the trapezoidal rule rings by about 0.1 uA
    # on a settled node, a thousand times the leakage
    lines.append(".option method=gear")
    states = [state for state in itertools.product((0, 1), repeat=len(spec["inputs"]))
              if legal(dict(zip(spec["inputs"], state)), spec)]
    lines += [f".param {pin.lower()}_level=0" for pin in spec["inputs"]]
    for pin in spec["inputs"]:
        node = pin.lower()
        if spec.get("precharge") == pin:
            lines.append(f"V{node} {node} 0 PWL(0 0 {PRECHARGE_NS}n 0 {PRECHARGE_NS + 0.02}n '{node}_level')")
        else:
            lines.append(f"V{node} {node} 0 '{node}_level'")
    lines.append(instance(cell, order))
    paths = []
    for state in states:
        path = os.path.join(folder, "leakage_" + "".join(map(str, state)) + ".txt")
        control += [f"alterparam {pin.lower()}_level={corner['vdd'] * value}"
                    for pin, value in zip(spec["inputs"], state)]
        currents = " ".join(["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in spec["inputs"]])
        control += ["reset", f"tran 0.01n {LEAKAGE_NS}n", f"wrdata {path} {currents}"]
        paths.append((dict(zip(spec["inputs"], state)), path))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", paths


# Run one deck in its own folder
def simulate(deck, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", done.stdout + done.stderr,
                                         re.IGNORECASE | re.MULTILINE):
        raise CharError(f"ngspice failed on {path}, see {name}.log")


# Give an arc's side states, one or a list
def sides(arc):
    side = arc["side"]
    return side if isinstance(side, list) else [side]


# Keep, at each table entry and edge, the delay, slew and energy of the side state with the longest delay
def slowest_side(measured):
    if not measured:
        raise CharError("an arc has no side state")
    merged = {}
    for edge_name in ("rise", "fall"):
        delays = [tables.get(f"{edge_name}_delay") for tables in measured]
        if any(delay is None for delay in delays):
            if any(delay is not None for delay in delays):
                raise CharError(f"the side states disagree on the {edge_name} edge")
            continue
        rows, columns = len(delays[0]), len(delays[0][0])
        for key in ("delay", "slew", "energy"):
            merged[f"{edge_name}_{key}"] = [[0.0] * columns for _ in range(rows)]
        for row in range(rows):
            for column in range(columns):
                worst = max(range(len(measured)), key=lambda index: delays[index][row][column])
                for key in ("delay", "slew", "energy"):
                    merged[f"{edge_name}_{key}"][row][column] = measured[worst][f"{edge_name}_{key}"][row][column]
    return merged


# Measure every point of an arc
def measure_arc(arc, points, vdd, clock=None):
    pin = arc["from"].lower()
    output = arc["to"].lower()
    rising_output = arc["sense"] != "negative_unate"
    tables = {key: [] for key in ("rise_delay", "rise_slew", "fall_delay", "fall_slew", "rise_energy",
                                  "fall_energy")}
    capacitance = {"rise": [], "fall": []}
    names = [pin, output, "supply", "source"]
    if clock is not None and clock != arc["from"]:
        names += ["clock", "clock_current"]
    for point in points:
        time_axis, waves = read_waveforms(point["path"], names)
        if "clock" not in waves and clock is not None:
            waves["clock"], waves["clock_current"] = waves[pin], waves["source"]
        first = FIRST_EDGE_NS * 1e-9
        second = point["second"] * 1e-9
        stop = min(point["stop"] * 1e-9, time_axis[-1])
        load = point["load"] * 1e-12
        result = {}
        for name, start, end, input_rising in (("first", first, second, True), ("second", second, stop, False)):
            output_rising = input_rising == rising_output
            edge_name = "rise" if output_rising else "fall"
            if edge_name == "fall" and arc["edges"] == "rise":
                continue
            delay, slew = edge(time_axis, waves[pin], waves[output], vdd, input_rising, output_rising, start)
            window = (time_axis >= start) & (time_axis <= end)
            leakage = -waves["supply"][window][-1]
            energy = -vdd * charge(time_axis, waves["supply"], start, end) - leakage * vdd * (end - start)
            if clock is not None:
                # Count what the power clock gives and takes back, less the energy stored in the load
                energy -= charge(time_axis, waves["clock"] * waves["clock_current"], start, end)
                energy += (-0.5 if output_rising else 0.5) * load * vdd * vdd
            elif output_rising:
                energy -= load * vdd * vdd
            result[edge_name] = (delay, slew, energy)
        for edge_name, (delay, slew, energy) in result.items():
            tables[f"{edge_name}_delay"].append(delay * 1e9)
            tables[f"{edge_name}_slew"].append(slew * 1e9)
            tables[f"{edge_name}_energy"].append(energy * 1e12)
        if point is points[0]:
            ramp = point["ramp"] * 1e-9
            rise = charge(time_axis, waves["source"], first - 0.05e-9, first + ramp + 0.5e-9)
            fall = charge(time_axis, waves["source"], second - 0.05e-9, second + ramp + 0.5e-9)
            capacitance["rise"].append(abs(rise) / vdd * 1e12)
            capacitance["fall"].append(abs(fall) / vdd * 1e12)
    slews, loads = TABLES[arc.get("table", "cmos")]
    shape = (len(slews), len(loads))
    return ({key: [values[row * shape[1]:(row + 1) * shape[1]] for row in range(shape[0])]
             for key, values in tables.items() if values},
            {key: values[0] for key, values in capacitance.items()})


# Measure the power that every source gives at the end of each leakage state, in pW
def measure_leakage(paths, vdd):
    states = []
    for levels, path in paths:
        pins = list(levels)
        time_axis, waves = read_waveforms(path, ["supply"] + pins)
        settled = time_axis >= time_axis[-1] - 2e-9
        power = -vdd * float(waves["supply"][settled].mean())
        power -= sum(vdd * levels[pin] * float(waves[pin][settled].mean()) for pin in pins)
        if power < 0:
            raise CharError(f"{path} gives {power * 1e12:.4g} pW, a negative leakage")
        states.append((levels, power * 1e12))
    return states


# Characterise one cell at one corner
def characterise(cell, spec, corner, run, extracted):
    netlist = os.path.join(extracted, f"{cell}.spice")
    if not os.path.isfile(netlist):
        raise CharError(f"missing {netlist}: run signoff extract first")
    order = ports(netlist, cell)
    folder = os.path.join(run, corner["name"], cell)
    result = {"arcs": [], "capacitance": {}, "leakage": [], "points": 0}
    for arc in spec.get("arcs", []):
        measured = []
        for index, side in enumerate(sides(arc)):
            name = f"{arc['from']}_{arc['to']}_{index}"
            one = dict(arc, side=side)
            deck, points = arc_deck(cell, spec, one, corner, netlist, order, os.path.join(folder, name))
            simulate(deck, os.path.join(folder, name), name)
            tables, capacitance = measure_arc(one, points, corner["vdd"], power_clock(spec))
            measured.append(tables)
            result["capacitance"].setdefault(arc["from"], capacitance)
            result["points"] += len(points)
        result["arcs"].append(dict(arc, tables=slowest_side(measured)))
    for pin in spec["inputs"]:
        if pin not in result["capacitance"]:
            deck, points = capacitance_deck(cell, spec, pin, corner, netlist, order, os.path.join(folder, pin))
            simulate(deck, os.path.join(folder, pin), pin)
            result["capacitance"][pin] = measure_capacitance(points, pin, corner["vdd"])
            result["points"] += 1
    if spec["outputs"]:
        deck, paths = leakage_deck(cell, spec, corner, netlist, order, os.path.join(folder, "leakage"))
        simulate(deck, os.path.join(folder, "leakage"), "leakage")
        result["leakage"] = measure_leakage(paths, corner["vdd"])
        result["points"] += len(paths)
    return result


# Read a cell's width from its LEF
def lef_area(path):
    with open(path) as handle:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", handle.read(), re.MULTILINE)
    if not match:
        raise CharError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "lib"))
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "lef"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--plan", action="store_true", help="print the planned point count and stop")
    arguments = parser.parse_args()

    try:
        specs = cell_specs()
        found_corners = corners()
    except (CharError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"char: FAIL, {error}")
        return 1
    planned = plan_points(specs, len(found_corners))
    print(f"char: {len(specs)} cells at {len(found_corners)} corners, {planned} points planned "
          f"against a budget of {POINT_LIMIT}")
    if not within_budget(planned):
        print("char: FAIL, the plan exceeds the budget")
        return 1
    if arguments.plan:
        return 0

    jobs = [(cell, corner) for corner in found_corners for cell in specs]
    started = time.monotonic()

    def one(job):
        cell, corner = job
        try:
            return job, characterise(cell, specs[cell], corner, arguments.run, arguments.extracted), None
        except (CharError, MeasureError, OSError) as error:
            return job, None, str(error)

    results = {}
    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for (cell, corner), result, error in pool.map(one, jobs):
            if error:
                print(f"char: {cell} at {corner['name']} failed: {error}")
                failed += 1
                continue
            print(f"char: {cell} at {corner['name']}, {result['points']} points")
            results[(cell, corner["name"])] = result
    if failed:
        print(f"char: FAIL in {failed} of {len(jobs)} jobs")
        return 1

    # Write one library for each corner
    os.makedirs(arguments.out, exist_ok=True)
    run_points = sum(result["points"] for result in results.values())
    for corner in found_corners:
        cells = {}
        for cell, spec in specs.items():
            cells[cell] = dict(spec, area=lef_area(os.path.join(arguments.lef, f"{cell}.lef")),
                               **results[(cell, corner["name"])])
        path = os.path.join(arguments.out, f"drape_{corner['name']}.lib")
        try:
            text = write_library(f"drape_{corner['name']}", corner, cells, TABLES)
        except ValueError as error:
            print(f"char: FAIL, {error}")
            return 1
        with open(path, "w") as handle:
            handle.write(text)
        print(f"char: wrote {path}")
    print(f"char: PASS, {run_points} points run of {planned} planned in {time.monotonic() - started:.1f} s "
          f"on {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
