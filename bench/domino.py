#!/usr/bin/env python3
# Domino buffer keeper and noise study on the schematics

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import CORNERS  # noqa: E402
from hold import CASES, deck_for  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "drape_domino_buf.spice")
FIGURES = ("hold_y_pct", "hold_x_pct", "eval_delay_ns", "reset_delay_ns", "pulse_y_pct", "again_y_pct")
HOLD_FIGURES = ("hold_y_pct", "hold_x_pct")
CONFIG = os.path.join(ROOT, "signoff", "drape.toml")

# Keepers compared, each as the device lines that take the place of XPK, W/L of each device in um
KEEPERS = {
    "none": [],
    "0.15/0.13": ["XPK X Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u"],
    "0.3/0.13": ["XPK X Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u"],
    "two 0.3/0.13 in series": ["XPK1 X Y K VDD sg13_lv_pmos w=0.3u l=0.13u",
                               "XPK2 K Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u"],
    "0.5/0.13": ["XPK X Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u"],
}


class DominoError(Exception):
    pass


# Read the printed figures of one run
def figures(output, status):
    if status != 0:
        raise DominoError(f"ngspice ended with status {status}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise DominoError(f"unreadable figure '{line.strip()}'") from error
            if not math.isfinite(value):
                raise DominoError(f"unreadable figure '{line.strip()}'")
            found[match.group(1)] = value
    for name in FIGURES:
        if name not in found:
            raise DominoError(f"the run printed no {name}")
    return found


# Read each figure's least and greatest value from the domino rows of the configuration
def limits(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DominoError(f"cannot read {path}: {error}") from error
    found = {}
    for row in config.get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench == "domino" and name in FIGURES:
            if "min" not in row and "max" not in row:
                raise DominoError(f"row {row.get('name')} of {path} has no limit")
            found[name] = (row.get("min"), row.get("max"))
    for name in FIGURES:
        if name not in found:
            raise DominoError(f"{path} has no row for domino.{name}")
    return found


# Judge one run against the rows' limits, and return the failed figures
def failures(found, bounds):
    failed = []
    for name in FIGURES:
        least, greatest = bounds[name]
        value = found[name]
        if least is not None and value < least:
            failed.append(f"{name} {value:.4g} is under {least}")
        if greatest is not None and value > greatest:
            failed.append(f"{name} {value:.4g} is over {greatest}")
        if greatest is not None and least is None and value < 0 and name.endswith("_ns"):
            failed.append(f"{name} {value:.4g} is negative")
    return failed


# Write the schematic with the given keeper in place of the cell's own
def schematic_with(keeper, folder, source=SCHEMATIC):
    with open(source) as handle:
        original = handle.readlines()
    lines = []
    replaced = False
    for line in original:
        if re.match(r"XPK\b", line):
            lines += [device + "\n" for device in KEEPERS[keeper]]
            replaced = True
        else:
            lines.append(line)
    if not replaced:
        raise DominoError(f"{source} has no keeper XPK")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "drape_domino_buf.spice")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


# Run a deck in its own folder on one ngspice thread, keeping its log
def simulate(text, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "domino.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "domino.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return done.stdout, done.returncode


# Run the deck once with the given cell and noise height
def run(deck, corner, temp, folder, cell, vnoise):
    with open(deck) as handle:
        text = deck_for(handle.read(), corner, temp, [cell])
    text = re.sub(r"^\.param vnoise=\S+", f".param vnoise={vnoise:.4f}", text, flags=re.MULTILINE)
    return figures(*simulate(text, folder))


# Rename the nodes of device lines, keeping each device's name, model and sizes
def renamed(lines, nodes):
    result = []
    for line in lines:
        fields = line.split()
        result.append(" ".join([fields[0]] + [nodes.get(node, node) for node in fields[1:5]] + fields[5:]))
    return result


# Measure the keeper's current against the pull-down stack's, each fully on with VDD/2 across it
def current_ratio(corner, temp, folder, keeper):
    with open(SCHEMATIC) as handle:
        stack = [line.strip() for line in handle if re.match(r"XN[AC]\b", line)]
    if len(stack) != 2:
        raise DominoError(f"{SCHEMATIC} has no XNA and XNC stack")
    text = "\n".join(["Keeper against pull-down stack", "Vvdd vdd 0 {vdd}",
                      "Vkeeper keeper 0 {vdd/2}", *renamed(KEEPERS[keeper], {"X": "keeper", "Y": "0"}),
                      "Vstack stack 0 {vdd/2}",
                      *renamed(stack, {"X": "stack", "A": "vdd", "CLK": "vdd", "VSS": "0"}),
                      ".control", "op", "let ratio = abs(i(vkeeper)) / abs(i(vstack))",
                      "echo ratio = $&ratio", ".endc", ".end"])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ratio.sp")
    with open(path, "w") as handle:
        handle.write(deck_for(text, corner, temp, []))
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^ratio = (\S+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match:
        raise DominoError(f"the current ratio run failed, see {path}")
    return float(match.group(1))


# Find the highest noise pulse that the held output and node ride out, by bisection
def noise_margin(deck, corner, temp, folder, cell, steps, bounds, runner=None):
    runner = runner or run
    low, high = 0.0, CORNERS[corner][1]
    for step in range(steps):
        middle = (low + high) / 2
        found = runner(deck, corner, temp, os.path.join(folder, f"step{step}"), cell, middle)
        if any(problem.split()[0] in HOLD_FIGURES for problem in failures(found, bounds)):
            high = middle
        else:
            low = middle
    return low


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default=os.path.join(ROOT, "bench", "domino.sp"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "bench", "domino"))
    parser.add_argument("--noise", type=float, default=0.5, help="noise pulse height in V")
    parser.add_argument("--study", action="store_true", help="compare the keepers and find each one's noise margin")
    parser.add_argument("--steps", type=int, default=8, help="bisection steps of the noise margin")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()

    try:
        bounds = limits()
    except DominoError as error:
        print(f"domino: FAIL, {error}")
        return 1
    keepers = list(KEEPERS) if arguments.study else [None]
    jobs = [(keeper, corner, temp) for keeper in keepers for corner, temp in CASES]

    # Run each case, with the keeper's noise margin and current ratio in the study
    def one(job):
        keeper, corner, temp = job
        name = "cell" if keeper is None else re.sub(r"\W+", "_", keeper)
        folder = os.path.join(arguments.run, name, f"{corner}_{temp}")
        try:
            cell = SCHEMATIC if keeper is None else schematic_with(keeper, folder)
            found = run(arguments.deck, corner, temp, folder, cell, arguments.noise)
            if arguments.study:
                found["margin_v"] = noise_margin(arguments.deck, corner, temp, folder, cell, arguments.steps,
                                                 bounds)
                if KEEPERS[keeper]:
                    found["ratio"] = current_ratio(corner, temp, folder, keeper)
            return job, found, None
        except DominoError as error:
            return job, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for (keeper, corner, temp), found, error in pool.map(one, jobs):
            label = f"{corner} {temp} C" if keeper is None else f"keeper {keeper}, {corner} {temp} C"
            if error:
                print(f"domino: {label} did not run: {error}")
                failed += 1
                continue
            text = (f"hold Y {found['hold_y_pct']:.2f} %, X {found['hold_x_pct']:.1f} %, "
                    f"evaluate {found['eval_delay_ns']:.3f} ns, reset {found['reset_delay_ns']:.3f} ns, "
                    f"after a pulse {found['pulse_y_pct']:.1f} %, next phase {found['again_y_pct']:.2f} %")
            if "margin_v" in found:
                text += f", noise margin {found['margin_v']:.3f} V"
            if "ratio" in found:
                text += f", keeper to stack current {found['ratio']:.3f}"
            problems = failures(found, bounds)
            print(f"domino: {label}: {text}" + (f", outside the rows: {'; '.join(problems)}" if problems else ""))
            failed += keeper is None and bool(problems)
    if arguments.study:
        print("domino: study done" if not failed else f"domino: FAIL, {failed} runs did not run")
    else:
        print("domino: PASS" if not failed else f"domino: FAIL in {failed} of {len(jobs)} cases")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
