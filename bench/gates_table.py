#!/usr/bin/env python3
# Table of the gate bench on extracted netlists for the user guide

import argparse
import json
import sys

PHASES = ("vpc", "vpcb")
FIELDS = ("gate", "gate_phase", "corner", "temp", "load", "errors", "judged", "highest_low", "lowest_high",
          "energy_per_cycle_total_fj")
NAMES = {"and2": "AND2", "xor2": "XOR2"}


class TableError(Exception):
    pass


# Read the bench's results, refusing a run that crashed, a field that is missing and a case without both phases
def load(path):
    try:
        with open(path) as handle:
            results = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not isinstance(results, list) or not results:
        raise TableError(f"{path} holds no results")
    cases = {}
    for result in results:
        if not isinstance(result, dict):
            raise TableError(f"{path} holds a result that is not a record")
        if "failed" in result:
            raise TableError(f"{result.get('gate')}_{result.get('gate_phase')} at {result.get('corner')} "
                             f"{result.get('temp')} C {result.get('load')} did not run: {result['failed']}")
        missing = [field for field in FIELDS if field not in result]
        if missing:
            raise TableError(f"a result of {path} lacks {', '.join(missing)}")
        if result.get("static_a"):
            continue
        if result["gate_phase"] not in PHASES:
            raise TableError(f"unknown gate phase {result['gate_phase']}")
        key = (result["gate"], result["corner"], result["temp"], result["load"])
        if result["gate_phase"] in cases.setdefault(key, {}):
            raise TableError(f"{key} holds phase {result['gate_phase']} twice")
        cases[key][result["gate_phase"]] = result
    for key, phases in cases.items():
        if set(phases) != set(PHASES):
            raise TableError(f"{key} lacks phase {', '.join(sorted(set(PHASES) - set(phases)))}")
    return cases


# The worst levels of both phases: the highest low and the lowest high
def worst(phases):
    return (max(phases[phase]["highest_low"] for phase in PHASES),
            min(phases[phase]["lowest_high"] for phase in PHASES))


def load_name(load):
    return "0.1 pF" if load == "100f" else load.replace("f", " fF")


def table(gate, cases, caption):
    rows = [key for key in cases if key[0] == gate]
    if not rows:
        raise TableError(f"no result of gate {gate}")
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "   :widths: 24 22 12 12 20", "",
             "   * - case", "     - wrong", "     - highest low", "     - lowest high", "     - energy"]
    for key in rows:
        phases = cases[key]
        low, high = worst(phases)
        wrong = ", ".join(f"{phases[phase]['errors']} of {phases[phase]['judged']}" for phase in PHASES)
        energy = ", ".join(f"{phases[phase]['energy_per_cycle_total_fj']:.1f}" for phase in PHASES)
        lines += [f"   * - {key[1]} {key[2]} °C, {load_name(key[3])}", f"     - {wrong}", f"     - {low:.3f}",
                  f"     - {high:.3f}", f"     - {energy}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the extracted gate bench's tables as reStructuredText")
    parser.add_argument("results", help="the JSON that bench/gates.py --json wrote")
    parser.add_argument("--run", required=True, help="the run that made the results, named in each caption")
    arguments = parser.parse_args()
    try:
        cases = load(arguments.results)
        gates = list(dict.fromkeys(key[0] for key in cases))
        out = [f".. Written by bench/gates_table.py from {arguments.run}; do not edit.", ""]
        for gate in gates:
            caption = (f"Gate bench on the extracted {NAMES.get(gate, gate)} ({arguments.run}), wrong rails out of "
                       f"those judged with the gate on VPC then VPCB, worst levels in V over both, and energy per "
                       f"cycle in fJ, VPC then VPCB")
            out += [table(gate, cases, caption), ""]
    except TableError as error:
        print(f"gates_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(out).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
