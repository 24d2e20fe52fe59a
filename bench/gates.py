#!/usr/bin/env python3
# LPAL gate bench

import argparse
import os
import sys
from time import monotonic

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import CLOCK_HZ, CORNERS, control, farm, simulate, subckt_ports  # noqa: E402
from chain import load as capacitance  # noqa: E402
from measure import BenchError, energy, judge, value_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DATA_PERIOD = 1 / CLOCK_HZ
CLOCK_PERIOD = 4 * DATA_PERIOD
PERIODS = 6
ENERGY_PERIODS = 4
JUDGE_FROM = CLOCK_PERIOD
SOURCE_LOAD = 100e-15
END_LOAD = 100e-15
MAX_JOBS = len(os.sched_getaffinity(0)) or 1

INVERTER = ("cells/drape_lpal_inv.spice", "drape_lpal_inv")
GATES = {
    "and2": ("cells/drape_lpal_and2.spice", "drape_lpal_and2", lambda a, b: a & b),
    "xor2": ("cells/drape_lpal_xor2.spice", "drape_lpal_xor2", lambda a, b: a ^ b),
}

# Cell kinds, phases and power-clock ports
KINDS = ("inv", "gate")
PHASES = ("vpc", "vpcb")
CLOCK_PORTS = ("PC", "VPC", "VPCB")
SOURCES = {"schematic": "the schematics", "extracted": "the extracted netlists"}

CASES = [(corner, temp, load)
         for corner, temp in (("tt", 25), ("ss", 125), ("ff", -40), ("ff", 25), ("ff", 125), ("ss", -40))
         for load in ("5f", "100f")] + [("ff", 125, "1f"), ("ff", 125, "3f")]

EXTRACTED_CASES = [(corner, temp, load)
                   for corner, temp in (("tt", 25), ("ss", -40), ("ss", 125), ("ff", 125))
                   for load in ("1f", "5f", "100f")]

# The schematic cases that CI runs: those that the extracted bench, which places the gate on both phases,
# does not run at the same corner and load
CI_CASES = [case for case in CASES if case not in EXTRACTED_CASES]

# Listed misses, run with the gate's A held high (A at VDD, A_N at VSS) instead of pulsed.
# A stack that mixes A and B then acts as one device on B and flips in mid-recovery. The
# block flow refuses such wiring, and the case stays here so that the reason for the rule
# stays visible. Its wrong rails never fail the run.
MISSES = [("xor2", ("ff", 125, "2f"))]
MISSES_ROW = "bench:gates_static_input"

# Input pairs as a de Bruijn sequence, which holds every transition of (A, B) once in 16 evaluations, so
# that the judged evaluations hold each at least once and the measured periods the whole sequence
ORDER = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3)

# Sources, inverters and gate on alternating phases, the gate on VPCB
NODES = {
    "s0a": ("vpcb", None, ()),
    "s0b": ("vpcb", None, ()),
    "s1a": ("vpc", "inv", ("s0a",)),
    "s1b": ("vpc", "inv", ("s0b",)),
    "s2": ("vpcb", "gate", ("s1a", "s1b")),
    "s3": ("vpc", "inv", ("s2",)),
    "s4": ("vpcb", "inv", ("s3",)),
}
GATE_NODE = "s2"
LAST_NODE = "s4"

# The same chain with the gate's A on a constant in place of s0a and s1a
STATIC_NODES = {node: entry for node, entry in NODES.items() if node not in ("s0a", "s1a")}
STATIC_NODES[GATE_NODE] = ("vpcb", "gate", ("high", "s1b"))
CONSTANTS = {"high": 1}
OTHER_PHASE = {"vpc": "vpcb", "vpcb": "vpc"}


# Put the gate on the given phase, every other node following
def arranged(nodes, gate_phase):
    if gate_phase not in PHASES:
        raise BenchError(f"unknown gate phase {gate_phase}, not one of {', '.join(PHASES)}")
    if gate_phase == nodes[GATE_NODE][0]:
        return nodes
    return {node: (OTHER_PHASE[phase], cell, inputs) for node, (phase, cell, inputs) in nodes.items()}


class GateBench:
    def __init__(self, gate, corner, temp, load, netlist=None, inverter=None, static_a=False, cells=None,
                 gate_phase="vpcb"):
        if gate not in GATES:
            raise BenchError(f"unknown gate {gate}")
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        if static_a and gate_phase != "vpcb":
            raise BenchError("the gate's A is held high only with the gate on vpcb")
        self.gate = gate
        schematic, cell, self.logic = GATES[gate]

        # Give every kind and phase its netlist and subcircuit, the schematic serving both phases by default
        defaults = {"inv": (inverter or os.path.join(ROOT, INVERTER[0]), INVERTER[1]),
                    "gate": (netlist or os.path.join(ROOT, schematic), cell)}
        chosen = {(kind, phase): defaults[kind] for kind in KINDS for phase in PHASES}
        for key, entry in (cells or {}).items():
            if key not in chosen:
                raise BenchError(f"no cell is placed as {key}, only as one of {sorted(chosen)}")
            chosen[key] = entry
        self.cells = {key: (os.path.abspath(path), name) for key, (path, name) in chosen.items()}
        self.includes = list(dict.fromkeys(path for path, _ in self.cells.values()))
        for path in self.includes:
            if not os.path.isfile(path):
                raise BenchError(f"netlist {path} does not exist")
        self.ports = {key: clocked_ports(path, name, key[1]) for key, (path, name) in self.cells.items()}

        self.corner = corner
        self.temp = temp
        self.load = load
        self.static_a = static_a
        self.gate_phase = gate_phase
        self.nodes = arranged(STATIC_NODES if static_a else NODES, gate_phase)
        self.inner_load = capacitance(load)
        self.section, self.vdd = CORNERS[corner]
        self.stop = PERIODS * CLOCK_PERIOD
        self.pulses = int(round(self.stop / DATA_PERIOD)) + 1
        symbols = [ORDER[index % len(ORDER)] for index in range(self.pulses)]
        bits = {"s0a": [symbol >> 1 for symbol in symbols], "s0b": [symbol & 1 for symbol in symbols]}
        self.bits = {node: row for node, row in bits.items() if node in self.nodes}

        # Check that the data hold every transition of the gate's moving inputs
        moving = [source for source in self.nodes[GATE_NODE][2] if source not in CONSTANTS]
        needed = 4 ** len(moving)
        counts = self.transitions()
        if len(counts) != needed:
            raise BenchError(f"the data holds {len(counts)} of {needed} input transitions")

    @staticmethod
    def peak(phase, index):
        return index * DATA_PERIOD + (DATA_PERIOD / 2 if phase == "vpc" else 0.0)

    # Work out every node's logic value at its peaks. A VPCB node reads the VPC peak before its own,
    # a VPC node the VPCB peak of the same index, with the gate on either phase.
    def expected(self):
        values = {}
        for node, (phase, cell, inputs) in self.nodes.items():
            if cell is None:
                values[node] = list(self.bits[node])
                continue
            shift = 0 if phase == "vpc" else 1
            row = []
            for index in range(self.pulses):
                read = index - shift
                bits = [CONSTANTS[source] if source in CONSTANTS else values[source][read] if read >= 0 else None
                        for source in inputs]
                if None in bits:
                    row.append(None)
                elif cell == "inv":
                    row.append(1 - bits[0])
                else:
                    row.append(self.logic(*bits))
            values[node] = row
        return values

    # Count the gate's input transitions between judged evaluations
    def transitions(self):
        values = self.expected()
        phase, _, inputs = self.nodes[GATE_NODE]
        shift = 0 if phase == "vpc" else 1
        pairs = []
        for index in range(shift, self.pulses):
            if JUDGE_FROM <= self.peak(phase, index) <= self.stop:
                pair = tuple(CONSTANTS[source] if source in CONSTANTS else values[source][index - shift]
                             for source in inputs)
                if None in pair:
                    raise BenchError(f"the gate's inputs have no value at its judged peak {index}")
                pairs.append(pair)
        counts = {}
        for before, after in zip(pairs, pairs[1:]):
            counts[(before, after)] = counts.get((before, after), 0) + 1
        return counts

    def cell_line(self, node):
        phase, cell, inputs = self.nodes[node]
        name = self.cells[(cell, phase)][1]
        nets = {"MODE": "mode", "MODE_N": "mode_n", "PC": phase, "VPC": "vpc", "VPCB": "vpcb",
                "VDD": "vdd", "VSS": "0", "Y": f"{node}_y", "Y_N": f"{node}_yn"}
        for port, source in zip(("A", "B"), inputs):
            if source == "high":
                nets[port], nets[f"{port}_N"] = "static_high", "0"
            else:
                nets[port], nets[f"{port}_N"] = f"{source}_y", f"{source}_yn"
        try:
            connected = [nets[port.upper()] for port in self.ports[(cell, phase)]]
        except KeyError as error:
            raise BenchError(f"cell {name} has a port the bench cannot drive: {error}") from error
        return f"X{node} {' '.join(connected)} {name}"

    # Write the deck
    def deck(self, table):
        vdd = self.vdd
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
        held = ", A held high" if self.static_a else ""
        placed = "" if self.gate_phase == "vpcb" else f" on {self.gate_phase}"
        lines = [f"lpal {self.gate}{placed} between inverters{held}, {self.corner} {vdd} V {self.temp} C, "
                 f"load {self.load}",
                 f".lib {os.path.join(kit, 'models', 'cornerMOSlv.lib')} {self.section}"]

        # Include every netlist once
        # Every phase variant is included, also those of a phase the cell is not placed at, so that a broken
        # file fails the run.
        lines += [f".include {path}" for path in self.includes]
        lines += [f".temp {self.temp}", ""]

        # Drive supply, clocks and mode lines, every cell running
        lines += [f"Vvdd vdd 0 {vdd}",
                  f"Vvpc vpc 0 SIN({vdd / 2} {vdd / 2} {CLOCK_HZ} 0 0 -90)",
                  f"Vvpcb vpcb 0 SIN({vdd / 2} {vdd / 2} {CLOCK_HZ} 0 0 90)",
                  "Vmode mode 0 0",
                  f"Vmode_n mode_n 0 {vdd}", ""]

        # Hold the gate's A at VDD, its A_N being tied to VSS
        if self.static_a:
            lines += [f"Vstatic_high static_high 0 {vdd}", ""]

        # Drive the ideal dual-rail sources from their own clock, bits changing at its troughs
        for node, bits in self.bits.items():
            phase = self.nodes[node][0]
            points = [f"0 {bits[0]}"]
            for index in range(1, len(bits)):
                edge = self.peak(phase, index) - DATA_PERIOD / 2
                points.append(f"{edge:.6e} {bits[index - 1]} {edge + 1e-12:.6e} {bits[index]}")
            lines += [f"V{node}_bit {node}_bit 0 PWL(" + " ".join(points) + ")",
                      f"B{node}_y {node}_y 0 V=v({phase})*v({node}_bit)",
                      f"B{node}_yn {node}_yn 0 V=v({phase})*(1-v({node}_bit))",
                      f"C{node}_y {node}_y 0 {SOURCE_LOAD}",
                      f"C{node}_yn {node}_yn 0 {SOURCE_LOAD}"]
        lines.append("")

        # Place cells and loads
        probes = ["v(vpc)", "v(vpcb)", "v(vdd)", "i(vvpc)", "i(vvpcb)", "i(vvdd)"]
        for node, (_, cell, _) in self.nodes.items():
            if cell is None:
                continue
            lines.append(self.cell_line(node))
            load = END_LOAD if node == LAST_NODE else self.inner_load
            for rail in (f"{node}_y", f"{node}_yn"):
                lines.append(f"C{rail} {rail} 0 {load}")
                probes.append(f"v({rail})")
        lines.append("")

        lines += [f".tran 0.05n {self.stop:.6e} 0 0.1n", ""] + control(os.path.join(kit, "osdi"), table, probes)
        return "\n".join(lines) + "\n", probes

    # Simulate and measure
    def run(self, folder):
        os.makedirs(folder, exist_ok=True)
        table = os.path.join(folder, "gates.data")
        deck_text, probes = self.deck(table)
        return self.measure(simulate(os.path.join(folder, "gates.sp"), deck_text, table, probes, self.stop))

    def measure(self, data):
        # Judge every rail pair at its peaks
        time = data["time"]
        samples = []
        for node, row in self.expected().items():
            phase, cell, _ = self.nodes[node]
            if cell is None:
                continue
            for index, bit in enumerate(row):
                at = self.peak(phase, index)
                if bit is None or at < JUDGE_FROM or at > self.stop:
                    continue
                y = value_at(time, data[f"v({node}_y)"], at)
                y_n = value_at(time, data[f"v({node}_yn)"], at)
                high, low = (y, y_n) if bit else (y_n, y)
                samples.append({"stage": node, "at": at, "high": high, "low": low})
        if not samples:
            raise BenchError("no peak was judged")
        errors, levels = judge(samples, self.vdd / 2)

        # Sum energy over the last periods, returned energy negative
        begin = self.stop - ENERGY_PERIODS * CLOCK_PERIOD
        drawn = {source: energy(time, data[f"v({source})"], data[f"i(v{source})"], begin, self.stop)
                 / ENERGY_PERIODS * 1e15 for source in ("vpc", "vpcb", "vdd")}
        return {
            "errors": errors,
            "judged": len(samples),
            "levels": levels,
            "highest_low": max(level["highest_low"] for level in levels.values()),
            "lowest_high": min(level["lowest_high"] for level in levels.values()),
            "energy_per_cycle_fj": drawn,
            "energy_per_cycle_total_fj": sum(drawn.values()),
            "wrong": [(sample["stage"], round(sample["at"] * 1e9, 3)) for sample in samples
                      if sample["high"] <= self.vdd / 2 or sample["low"] >= self.vdd / 2][:20],
        }


# Read a cell's ports and check that its power-clock port suits the phase it is placed at
def clocked_ports(path, name, phase):
    ports = subckt_ports(path, name)
    clocks = [port.upper() for port in ports if port.upper() in CLOCK_PORTS]
    if len(clocks) != 1:
        raise BenchError(f"cell {name} in {path} has {len(clocks)} power-clock ports, not one of PC, VPC and VPCB")
    named = next((variant for variant in PHASES if name.lower().endswith(f"_{variant}")), None)
    if named and named != phase:
        raise BenchError(f"cell {name} is the {named} variant and cannot be placed at {phase}")
    if clocks[0] != "PC" and clocks[0] != phase.upper():
        raise BenchError(f"cell {name} has power-clock port {clocks[0]} and cannot be placed at {phase}")
    return ports


# Name the extracted netlist and subcircuit of every kind and phase
def extracted_cells(gate, folder):
    if gate not in GATES:
        raise BenchError(f"unknown gate {gate}")
    names = {"inv": INVERTER[1], "gate": GATES[gate][1]}
    return {(kind, phase): (os.path.join(folder, f"{names[kind]}_{phase}.spice"), f"{names[kind]}_{phase}")
            for kind in KINDS for phase in PHASES}


# Run one gate at one case in its own folder
def run_one(job):
    gate, (corner, temp, load), netlist, inverter, folder, static_a, extracted, gate_phase = job
    started = monotonic()
    try:
        cells = extracted_cells(gate, extracted) if extracted else None
        result = GateBench(gate, corner, temp, load, netlist, inverter, static_a, cells, gate_phase).run(folder)
    except BenchError as error:
        result = {"failed": str(error)}
    result.update(gate=gate, gate_phase=gate_phase, corner=corner, temp=temp, load=load, folder=folder,
                  static_a=static_a, role="miss" if static_a else "cell",
                  source="extracted" if extracted else "schematic", seconds=monotonic() - started)
    return result


def describe(result):
    held = ", A held high" if result["static_a"] else ""
    return (f"{result['source']} {result['gate']}_{result['gate_phase']} at {result['corner']} {result['temp']} C "
            f"{result['load']}{held}")


def case_of(text, cases=CASES):
    try:
        corner, temp, load = text.split(",")
        case = (corner, int(temp), load)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER,TEMP,LOAD") from error
    if case not in cases:
        raise argparse.ArgumentTypeError(f"'{text}' is not one of the bench cases")
    return case


def netlist_of(text):
    gate, _, path = text.partition("=")
    if gate not in list(GATES) + ["inv"] or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not GATE=PATH")
    return gate, path


# List the runs, each in its own folder, the listed misses only with the gate on vpcb
def job_list(gates, cases, misses, netlists, run, extracted=None, gate_phases=("vpcb",)):
    prefix = "extracted_" if extracted else ""
    jobs = []
    if misses != "only":
        for gate in gates:
            for phase in gate_phases:
                for case in cases:
                    folder = os.path.join(run, f"{prefix}{gate}_{phase}_{case[0]}_{case[1]}_{case[2]}")
                    jobs.append((gate, case, netlists.get(gate), netlists.get("inv"), folder, False, extracted,
                                 phase))
    if misses != "without" and "vpcb" in gate_phases:
        for gate, case in MISSES:
            if gate in gates:
                folder = os.path.join(run, f"{prefix}{gate}_vpcb_{case[0]}_{case[1]}_{case[2]}_static_a")
                jobs.append((gate, case, netlists.get(gate), netlists.get("inv"), folder, True, extracted,
                             "vpcb"))
    return jobs


# Report the listed misses, which never fail the run, and fail on a crash or any other wrong rail
def verdict(results):
    for result in results:
        if result["role"] != "miss" or "failed" in result:
            continue
        if result["errors"]:
            print(f"gates: listed miss, {describe(result)} has {result['errors']} of {result['judged']} "
                  f"wrong rails, which does not fail the run ({MISSES_ROW} in signoff/pending)")
        else:
            print("gates: " + "!" * 72)
            print(f"gates: LISTED MISS PASSED, {describe(result)} has no wrong rail in {result['judged']}.")
            print(f"gates: Remove it from {MISSES_ROW} in signoff/pending and from the bench's MISSES.")
            print("gates: " + "!" * 72)

    broken = [result for result in results if "failed" in result]
    wrong = [result for result in results if "failed" not in result and result["errors"] and result["role"] == "cell"]
    for result in broken:
        print(f"gates: FAIL, {describe(result)} did not run: {result['failed']}")
    for result in wrong:
        print(f"gates: FAIL, {describe(result)} has {result['errors']} wrong rails, first at {result['wrong'][:4]}")
    if broken or wrong:
        return 1
    sources = " and ".join(sorted({SOURCES[result["source"]] for result in results}))
    print(f"gates: PASS on {sources}")
    return 0


# Read the options and list the runs
def plan(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gate", action="append", choices=sorted(GATES))
    parser.add_argument("--case", action="append",
                        help="CORNER,TEMP,LOAD, for example ff,25,5f, also from EXTRACTED_CASES with --extracted")
    parser.add_argument("--list", choices=["all", "ci"], default="all",
                        help="on the schematics, every case or only those that the extracted bench does not run")
    parser.add_argument("--misses", choices=["with", "without", "only"],
                        help="whether to run the listed misses, whose A is held high (by default with, "
                        "but without for --extracted)")
    parser.add_argument("--netlist", action="append", type=netlist_of, default=[],
                        help="GATE=PATH or inv=PATH, a schematic to bench in place of the one in cells/")
    parser.add_argument("--extracted", metavar="DIR",
                        help="bench the phase-specific extracted netlists in DIR in place of the schematics")
    parser.add_argument("--gate-phase", choices=["vpc", "vpcb", "both"],
                        help="the power clock the gate is placed on, the chain around it following (by default "
                        "vpcb, but both for --extracted)")
    parser.add_argument("--jobs", type=int, default=min(3, MAX_JOBS))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "bench", "gates"))
    parser.add_argument("--json")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")
    if arguments.extracted and arguments.netlist:
        parser.error("--netlist and --extracted cannot be combined")

    # Take the extracted cases and leave out the listed misses unless asked for
    allowed = CASES + EXTRACTED_CASES if arguments.extracted else CASES
    try:
        cases = [case_of(text, allowed) for text in arguments.case or []]
    except argparse.ArgumentTypeError as error:
        parser.error(f"argument --case: {error}")
    if arguments.list == "ci" and (arguments.extracted or cases):
        parser.error("--list ci takes the schematic cases, without --extracted or --case")
    if not cases:
        cases = EXTRACTED_CASES if arguments.extracted else CI_CASES if arguments.list == "ci" else CASES
    misses = arguments.misses or ("without" if arguments.extracted else "with")
    gate_phase = arguments.gate_phase or ("both" if arguments.extracted else "vpcb")
    gate_phases = PHASES if gate_phase == "both" else (gate_phase,)

    # Check that the extracted netlists exist before any run starts
    gates = arguments.gate or sorted(GATES)
    extracted = None
    if arguments.extracted:
        extracted = os.path.abspath(arguments.extracted)
        missing = sorted({path for gate in gates for path, _ in extracted_cells(gate, extracted).values()
                          if not os.path.isfile(path)})
        if missing:
            parser.error(f"--extracted {arguments.extracted} lacks {', '.join(missing)}")

    jobs = job_list(gates, cases, misses, dict(arguments.netlist), arguments.run, extracted, gate_phases)
    if not jobs:
        parser.error("the options leave no run")
    return arguments, jobs


def main():
    arguments, jobs = plan()
    source = f"the extracted netlists in {arguments.extracted}" if arguments.extracted else "the schematics"
    phases = sorted({job[7] for job in jobs})
    print(f"gates: {len(jobs)} runs on {source}, gate on {' and '.join(phases)}, {arguments.jobs} workers",
          flush=True)

    results = farm(run_one, jobs, arguments.jobs,
                   lambda result: f"gates: {describe(result)}, {result['seconds']:.0f} s", arguments.json)

    # Print the results table, worst levels in volts over the gate and the inverters
    print()
    print(f"{'netlist':9} {'gate':6} {'phase':5} {'corner':6} {'temp':>5} {'load':>5} {'A':>6} {'wrong':>6} "
          f"{'judged':>6} {'max low':>7} {'min high':>8} {'VPC fJ':>8} {'VPCB fJ':>8} {'VDD fJ':>8} {'total fJ':>9} "
          f"{'run s':>6}")
    for result in results:
        head = (f"{result['source']:9} {result['gate']:6} {result['gate_phase']:5} {result['corner']:6} "
                f"{result['temp']:>5} {result['load']:>5} {'high' if result['static_a'] else 'pulsed':>6}")
        if "failed" in result:
            print(f"{head} {'crash':>6}")
            continue
        drawn = result["energy_per_cycle_fj"]
        print(f"{head} {result['errors']:>6} {result['judged']:>6} {result['highest_low']:>7.3f} "
              f"{result['lowest_high']:>8.3f} {drawn['vpc']:>8.1f} {drawn['vpcb']:>8.1f} {drawn['vdd']:>8.2f} "
              f"{result['energy_per_cycle_total_fj']:>9.1f} {result['seconds']:>6.0f}")
    print()

    return verdict(results)


if __name__ == "__main__":
    sys.exit(main())
