#!/usr/bin/env python3
# Sizing bench for the power-clocked cells

import argparse
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import Chain, farm, load, subckt_ports  # noqa: E402
from measure import BenchError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TEMPERATURES = (("tt", 25), ("ss", 125), ("ff", -40), ("ff", 25), ("ff", 125), ("ss", -40))
CASES = [(corner, temp, load) for corner, temp in TEMPERATURES for load in ("5f", "100f")]

# Wire-only loads between abutting cells, where a review found the three-device stack flipping
LIGHT = [("ff", 125, "2f"), ("ff", 125, "3f")] + [(corner, temp, "1f") for corner, temp in TEMPERATURES]

# Chains: kind, netlist, subcircuit, and role; only a "cell" chain gates, a "miss" is listed on
# signoff/pending, and a "study" core is reported for the record
CHAINS = {
    "pal": ("pal", "cells/drape_pal_inv.spice", "drape_pal_inv", "cell"),
    "lpal": ("lpal", "cells/drape_lpal_inv.spice", "drape_lpal_inv", "cell"),
    "lpal_pmos_head": ("lpal", "bench/cores/lpal_inv_pmos_head.spice", "lpal_inv_pmos_head", "miss"),
    "pal_paper": ("pal", "bench/cores/pal_paper.spice", "pal_paper", "miss"),
    "pal_landed": ("pal", "bench/cores/pal_landed.spice", "pal_landed", "miss"),
}

# Cores tried on the way to the stacked discharge, reported for the record
EXPLORED = ("conditional_discharge", "cross_coupled_discharge", "clock_reset", "clock_reset_cross_coupled",
            "conditional_long_l060", "conditional_long_l100", "stacked_discharge_2", "stacked_discharge_3",
            "stacked_discharge_4")
for core in EXPLORED:
    CHAINS[core] = ("pal", "bench/cores/explored.spice", core, "study")
SCREEN = [("ff", 125, "5f"), ("tt", 25, "5f"), ("ss", -40, "100f"), ("ff", 25, "5f"), ("ff", 125, "1f")]

# Device groups by instance name, and the widths swept for each
GROUPS = {"pass": "XN", "pair": "XP", "discharge": "XD", "head": "XH"}
SWEEP = {"pass": (0.3, 0.5, 0.8), "pair": (0.3, 0.5, 0.8), "discharge": (0.3, 0.5), "head": (0.5, 1.0)}

LISTS = {
    # Every chain at its schematic sizes, every case
    "cases": lambda: [(chain, None, case) for chain in CHAINS if chain not in EXPLORED for case in CASES + LIGHT],
    # Every core tried, at the five cases that told them apart
    "explored": lambda: [(chain, None, case) for chain in EXPLORED for case in SCREEN],
    # Sweep of the chosen circuit, with the lightest load at the fast hot corner
    "sweep": lambda: [(chain, point, case) for chain in ("pal", "lpal")
                      for point in points(chain) for case in CASES + [("ff", 125, "1f")]],
    # Reduced list for CI: the chosen cells at the hardest cases of each kind that the chains on the extracted
    # cells do not run, and one miss each
    "ci": lambda: [(chain, None, case) for chain in ("pal", "lpal") for case in HARDEST
                   if (chain, *case) not in EXTRACTED_CHAINS]
                  + [("pal_landed", None, ("ff", 125, "5f")), ("lpal_pmos_head", None, ("ss", -40, "100f"))],
}

# The hardest cases of each kind, and the chains that make bench-extracted runs on the extracted cells, as kind,
# corner, temperature and load: the PAL chain where the landed core and the three-device stack failed, and the
# LPAL chain in the energy-saving scheme at the light loads of the hot fast corner
HARDEST = (("ff", 25, "5f"), ("ff", 125, "5f"), ("ss", -40, "100f"), ("tt", 25, "100f"), ("ff", 125, "1f"))
EXTRACTED_CHAINS = (("pal", "ff", 25, "5f"), ("pal", "ff", 125, "5f"), ("pal", "ff", 125, "1f"),
                    ("lpal", "ff", 125, "1f"), ("lpal", "ff", 125, "5f"), ("lpal", "tt", 25, "5f"))


# Name each extracted chain as the Makefile's targets do
def extracted_names():
    return [f"{kind}_{corner}_{temp}_{load}" for kind, corner, temp, load in EXTRACTED_CHAINS]


# Sweep points of a chain, as width per group
def points(chain):
    groups = ["pass", "pair", "discharge"] + (["head"] if CHAINS[chain][0] == "lpal" else [])
    return [dict(zip(groups, widths)) for widths in itertools.product(*(SWEEP[group] for group in groups))]


# Rewrite the widths of a netlist by device group
def resize(text, point):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            for group, width in point.items():
                if words[0].upper().startswith(GROUPS[group]):
                    line, count = re.subn(r"\bw=[0-9.]+u", f"w={width}u", line)
                    if count != 1:
                        raise BenchError(f"cannot resize '{line}'")
        lines.append(line)
    return "\n".join(lines) + "\n"


def label(point):
    return "none" if not point else "_".join(f"{group}{width}" for group, width in sorted(point.items()))


# Run one chain at one case in its own folder
def run_one(job):
    chain, point, (corner, temp, load_name), folder = job
    kind, netlist, cell, role = CHAINS[chain]
    source = os.path.join(ROOT, netlist)
    try:
        os.makedirs(folder, exist_ok=True)
        if point:
            with open(source) as handle:
                text = resize(handle.read(), point)
            source = os.path.join(folder, "cell.spice")
            with open(source, "w") as handle:
                handle.write(text)
        ports = subckt_ports(source, cell)
        bench = Chain(kind, {"vpc": (cell, ports), "vpcb": (cell, ports)}, corner=corner, temp=temp,
                      inner_load=load(load_name), netlists=[source])
        result = bench.run(folder)
    except BenchError as error:
        result = {"failed": str(error)}
    result.update(chain=chain, point=point or {}, corner=corner, temp=temp, load=load_name, role=role)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--list", choices=sorted(LISTS), default="ci")
    parser.add_argument("--extracted-names", action="store_true",
                        help="print the extracted chains that make bench-extracted runs, and run nothing")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 2)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "bench", "sizing"))
    parser.add_argument("--json")
    arguments = parser.parse_args()
    if arguments.extracted_names:
        print(" ".join(extracted_names()))
        return 0

    jobs = []
    for chain, point, case in LISTS[arguments.list]():
        folder = os.path.join(arguments.run, arguments.list,
                              f"{chain}_{label(point)}_{case[0]}_{case[1]}_{case[2]}")
        jobs.append((chain, point, case, folder))
    print(f"sizing: {len(jobs)} runs of list {arguments.list} on {arguments.jobs} workers")

    results = farm(run_one, jobs, arguments.jobs,
                   lambda result: f"sizing: {result['chain']} {label(result['point'])} {result['corner']} "
                                  f"{result['temp']} C {result['load']}"
                                  f"{'' if result['role'] == 'cell' else ' (' + result['role'] + ')'}", arguments.json)

    # A crash fails every chain; a wrong rail fails every chain that is not a listed miss
    broken = [result for result in results if "failed" in result]
    wrong = [result for result in results if "failed" not in result and result["errors"] and result["role"] == "cell"]
    misses = [result for result in results if result["role"] == "miss"]
    passing_misses = {result["chain"] for result in misses} - {result["chain"] for result in misses if result.get("errors")}
    for result in broken:
        print(f"sizing: FAIL, {result['chain']} at {result['corner']} {result['temp']} C did not run: {result['failed']}")
    for result in wrong:
        print(f"sizing: FAIL, {result['chain']} {label(result['point'])} at {result['corner']} {result['temp']} C "
              f"{result['load']} has {result['errors']} wrong rails")
    for chain in sorted(passing_misses):
        print(f"sizing: note, listed miss {chain} passed every case it ran")
    if broken or (wrong and arguments.list != "sweep"):
        return 1
    print("sizing: PASS" if arguments.list != "sweep" else "sizing: sweep done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
