#!/usr/bin/env python3
# Standby hold bench on the schematics

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import CORNERS  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 125)]
CELLS = ["build/cells/drape_lpal_inv_vpc.spice", "build/cells/drape_lpal_inv_vpcb.spice"]


class HoldError(Exception):
    pass


# Put this run's models, supply, temperature and cells in place of the deck's own
def deck_for(text, corner, temp, cells=CELLS):
    section, vdd = CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lines = text.splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)]
    header = [lines[0],
              f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
              f".param vdd={vdd}",
              f".temp {temp}"]
    header += [f".include {os.path.join(ROOT, cell)}" for cell in cells]
    for index, line in enumerate(body):
        if line.strip().lower() == ".control":
            body.insert(index + 1, f"pre_osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi")
            body.insert(index + 1, f"pre_osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi")
            break
    else:
        raise HoldError("the deck has no .control block")
    return "\n".join(header + body) + "\n"


# Run one corner and read its figures
def run(deck, corner, temp, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "hold.sp")
    with open(deck) as handle:
        text = deck_for(handle.read(), corner, temp)
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "hold.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return figures(done.stdout, done.returncode)


def figures(output, status):
    if status != 0:
        raise HoldError(f"ngspice ended with status {status}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(errors|held_high_v)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise HoldError(f"unreadable figure '{line.strip()}'") from error
    for name in ("errors", "held_high_v"):
        if name not in found:
            raise HoldError(f"the run printed no {name}")
    if found["errors"] not in (0, 1, 2):
        raise HoldError(f"errors = {found['errors']} is no count of two reads")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default=os.path.join(ROOT, "bench", "hold.sp"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "bench", "hold"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    for cell in CELLS:
        if not os.path.exists(os.path.join(ROOT, cell)):
            print(f"hold: FAIL, {cell} is missing")
            return 1

    def one(case):
        corner, temp = case
        try:
            return case, run(arguments.deck, corner, temp, os.path.join(arguments.run, f"{corner}_{temp}")), None
        except HoldError as error:
            return case, None, str(error)

    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for (corner, temp), found, error in pool.map(one, CASES):
            if error:
                print(f"hold: {corner} {temp} C did not run: {error}")
                failed += 1
                continue
            print(f"hold: {corner} {temp} C: errors {found['errors']:.0f}, held high rail {found['held_high_v']:.3f} V")
            failed += found["errors"] > 0
    print("hold: PASS" if not failed else f"hold: FAIL in {failed} of {len(CASES)} cases")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
