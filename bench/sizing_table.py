#!/usr/bin/env python3
# Sizing tables for the user guide

import json
import sys

CASE_ORDER = [("tt", 25), ("ss", 125), ("ff", -40), ("ff", 25), ("ff", 125), ("ss", -40)]
LOADS = ("1f", "2f", "3f", "5f", "100f")
# A contact needs Cnt.a plus two Cnt.c of diffusion, so drape draws no contacted device under 0.30 um
DRAWABLE = 0.3


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def load(path):
    with open(path) as handle:
        results = json.load(handle)
    for result in results:
        if "failed" in result:
            sys.exit(f"sizing_table: {result['chain']} at {result['corner']} {result['temp']} C did not run")
    return results


# Choose the least typical energy among points that pass every case and can be drawn
def choose(candidates):
    best = None
    for point, wrong, energy in candidates:
        if wrong == 0 and point["discharge"] >= DRAWABLE and (best is None or energy < best[1]):
            best = (point, energy)
    if best is None:
        raise ValueError("no point passes every case")
    return best[0]


def case_name(corner, temp, load):
    return f"{corner} {temp} C {load.replace('f', ' fF')}"


# Format wrong rails out of those judged, lost standby windows and energy per cycle
def entry(result):
    text = f"{result['wrong_rails']}/{result['judged']}"
    if result["held_lost"]:
        text += f" ({result['held_lost']} held)"
    return text + f", {result['energy_per_cycle_total_fj']:.0f}"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: sizing_table.py CASES.json SWEEP.json EXPLORED.json")
    cases, sweep, explored = load(sys.argv[1]), load(sys.argv[2]), load(sys.argv[3])
    out = [".. Written by bench/sizing_table.py from `make sizing`; do not edit.", ""]

    # Tabulate every chain at every case
    chains = list(dict.fromkeys(result["chain"] for result in cases))
    header = ["case"] + chains
    rows = []
    present = {(r["corner"], r["temp"], r["load"]) for r in cases}
    for corner, temp in CASE_ORDER:
        for load_name in LOADS:
            if (corner, temp, load_name) not in present:
                continue
            row = [case_name(corner, temp, load_name)]
            for chain in chains:
                match = [r for r in cases if r["chain"] == chain and r["corner"] == corner
                         and r["temp"] == temp and r["load"] == load_name]
                if len(match) != 1:
                    sys.exit(f"sizing_table: {chain} has {len(match)} results at {row[0]}")
                result = match[0]
                row.append(entry(result))
            rows.append(row)
    out += ["Cases", "-----", "",
            "Each entry gives wrong rails out of the evaluations judged, then the energy per cycle in fJ "
            "from VPC, VPCB and VDD. Where a held rail crossed VDD/2 in a standby window, the count of such "
            "windows follows in parentheses.", "", table(header, rows), ""]

    # Tabulate the cores tried on the way, at the cases that told them apart
    cores = list(dict.fromkeys(result["chain"] for result in explored))
    screen = list(dict.fromkeys((r["corner"], r["temp"], r["load"]) for r in explored))
    rows = []
    for core in cores:
        row = [core.replace("_", " ")]
        for corner, temp, load_name in screen:
            match = [r for r in explored if r["chain"] == core and (r["corner"], r["temp"], r["load"]) == (corner, temp, load_name)]
            if len(match) != 1:
                sys.exit(f"sizing_table: {core} has {len(match)} results at {corner} {temp} C {load_name}")
            row.append(entry(match[0]))
        rows.append(row)
    out += ["Cores tried", "-----------", "",
            "The PAL chain with each core of ``bench/cores/explored.spice``, entries as above.", "",
            table(["core"] + [case_name(*case) for case in screen], rows), ""]

    # Tabulate the sweep points with their errors and typical energy
    out += ["Sweep", "-----", "",
            "Widths are in um. A point passes when its chain has no wrong rail and no lost standby window in any "
            "of the 13 cases, the 12 of the cases table at 5 fF and 0.1 pF and ff 125 C at 1 fF. Errors count "
            "both. Energy is per cycle in fJ at tt, 25 C.", ""]
    for chain in ("pal", "lpal"):
        points = []
        for result in sweep:
            if result["chain"] == chain and result["point"] not in points:
                points.append(result["point"])
        groups = sorted(points[0])
        rows = []
        candidates = []
        for point in points:
            runs = [r for r in sweep if r["chain"] == chain and r["point"] == point]
            if len(runs) != len(CASE_ORDER) * 2 + 1:
                sys.exit(f"sizing_table: {chain} {point} has {len(runs)} runs")
            wrong = sum(r["errors"] for r in runs)
            typical = {r["load"]: r["energy_per_cycle_total_fj"] for r in runs if r["corner"] == "tt"}
            if set(typical) != {"5f", "100f"}:
                sys.exit(f"sizing_table: {chain} {point} lacks a typical run")
            total = typical["5f"] + typical["100f"]
            drawable = point["discharge"] >= DRAWABLE
            candidates.append((point, wrong, total))
            rows.append([point[group] for group in groups] +
                        [wrong, f"{typical['5f']:.1f}", f"{typical['100f']:.1f}", "yes" if drawable else "no"])
        try:
            chosen = choose(candidates)
        except ValueError as error:
            sys.exit(f"sizing_table: {chain}: {error}")
        for row, point in zip(rows, points):
            row.append("chosen" if point == chosen else "")
        out += [chain.upper() + " chain", "", table(groups + ["errors", "5 fF", "0.1 pF", "drawable", ""], rows), ""]
    print("\n".join(out))


if __name__ == "__main__":
    main()
