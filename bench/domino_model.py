#!/usr/bin/env python3
# Domino buffer model against the extracted cell

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from domino import simulate  # noqa: E402
from hold import CASES, HoldError, deck_for  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "domino.sp")
NETLIST = os.path.join(ROOT, "build", "extracted", "drape_domino_buf.spice")
MODEL = os.path.join(ROOT, "verilog", "drape_domino_buf.v")

# Y of the adiabatic case in ns, each sample away from every edge: precharge, A high, A fallen again while
# CLK is still high, reset, and the next evaluate phase with A low
SAMPLES_NS = (50, 130, 150, 170, 190, 205, 250, 310, 350, 390)

# Input edges of the same case at half swing, as (net, edge, count)
EDGES = (("clk", "rise", 1), ("clk", "fall", 1), ("clk", "rise", 2),
         ("a_pulse", "rise", 1), ("a_pulse", "fall", 1))

# A sample of the cell reads 1 at or above HIGH_PCT of VDD and 0 at or below LOW_PCT, the logic check's 10 %
HIGH_PCT = 90.0
LOW_PCT = 10.0


class ModelError(Exception):
    pass


def edge_name(net, edge, count):
    return f"edge_{net}_{edge}_{count}"


# Add the measurements of the input edges and of Y at each sample to the domino deck
def cell_deck(text):
    lines = ["meas tran model_supply find v(vdd) at=1n", "let model_half = 0.5 * model_supply"]
    for net, edge, count in EDGES:
        name = edge_name(net, edge, count)
        lines += [f"meas tran {name} when v({net})=$&model_half {edge}={count}", f"echo {name} = $&{name}"]
    for time in SAMPLES_NS:
        lines += [f"meas tran y_at_{time} find v(y_pulse) at={time}n",
                  f"let sample_{time} = 100 * y_at_{time} / model_supply",
                  f"echo sample_{time} = $&sample_{time}"]
    body = text.splitlines()
    for index, line in enumerate(body):
        if line.strip().lower() == ".endc":
            return "\n".join(body[:index] + lines + body[index:]) + "\n"
    raise ModelError("the domino deck has no .endc")


# Read the edges in ns and Y at each sample in percent of VDD from the deck's output
def cell_figures(output, status):
    if status != 0:
        raise ModelError(f"ngspice ended with status {status}")
    printed = {}
    for line in output.splitlines():
        match = re.match(r"^\s*((?:edge|sample)_\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unreadable figure '{line.strip()}'") from error
            if not math.isfinite(value):
                raise ModelError(f"unreadable figure '{line.strip()}'")
            printed[match.group(1)] = value
    edges = {}
    for net, edge, count in EDGES:
        name = edge_name(net, edge, count)
        if name not in printed:
            raise ModelError(f"the run printed no {name}")
        edges[(net, edge, count)] = printed[name] * 1e9
    for net in ("clk", "a_pulse"):
        # Both nets start low, so each rise comes before its fall
        order = [time for (_, _, time) in sorted((count, edge != "rise", time)
                                                 for (name, edge, count), time in edges.items() if name == net)]
        if any(later <= earlier for earlier, later in zip(order, order[1:])):
            raise ModelError(f"the edges of {net} are out of order: {', '.join(f'{time:.3f}' for time in order)} ns")
    samples = {}
    for time in SAMPLES_NS:
        if f"sample_{time}" not in printed:
            raise ModelError(f"the run printed no sample_{time}")
        samples[time] = printed[f"sample_{time}"]
    return edges, samples


# Read a sample of the cell as 1, 0 or None between the two levels
def level(percent):
    if percent >= HIGH_PCT:
        return 1
    if percent <= LOW_PCT:
        return 0
    return None


# Write an Icarus testbench that gives the model the cell's input edges and prints Y at each sample
def testbench(edges):
    lines = ["`timescale 1ns/1ps", "module domino_model_tb;", "  reg A = 1'b0;", "  reg CLK = 1'b0;", "  wire Y;",
             "", "  drape_domino_buf dut (.A(A), .CLK(CLK), .Y(Y));", ""]
    for (net, edge, _), time in sorted(edges.items(), key=lambda item: item[1]):
        port = "CLK" if net == "clk" else "A"
        lines.append(f"  initial #{time:.3f} {port} = 1'b{1 if edge == 'rise' else 0};")
    lines.append("")
    for time in SAMPLES_NS:
        lines.append(f'  initial #{time} $display("sample %0d %b", {time}, Y);')
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Read Y at each sample from the model's run, as '0', '1', 'x' or 'z'
def model_figures(output, status):
    if status != 0:
        raise ModelError(f"the model's simulation ended with status {status}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^sample (\d+) (\S+)$", line.strip())
        if match:
            if match.group(2).lower() not in ("0", "1", "x", "z"):
                raise ModelError(f"unreadable sample '{line.strip()}'")
            found[int(match.group(1))] = match.group(2).lower()
    for time in SAMPLES_NS:
        if time not in found:
            raise ModelError(f"the model's run printed no sample at {time} ns")
    return found


# Simulate the model in Icarus with path delays
def run_model(model, edges, folder):
    os.makedirs(folder, exist_ok=True)
    bench = os.path.join(folder, "domino_model_tb.v")
    with open(bench, "w") as handle:
        handle.write(testbench(edges))
    compiled = os.path.join(folder, "domino_model.vvp")
    done = subprocess.run(["iverilog", "-gspecify", "-o", compiled, bench, model], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {model}: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True)
    with open(os.path.join(folder, "domino_model.out"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return model_figures(done.stdout, done.returncode)


# Run the domino deck on the cell at one case
def run_cell(deck, netlist, corner, temp, folder):
    with open(deck) as handle:
        try:
            text = cell_deck(deck_for(handle.read(), corner, temp, [netlist]))
        except HoldError as error:
            raise ModelError(str(error)) from error
    return cell_figures(*simulate(text, folder))


# List each sample where the model's Y is not the cell's, as (time, cell percent, model value)
def differences(samples, model):
    found = []
    for time in SAMPLES_NS:
        cell = level(samples[time])
        if cell is None or model[time] != str(cell):
            found.append((time, samples[time], model[time]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--netlist", default=NETLIST, help="the extracted cell")
    parser.add_argument("--model", default=MODEL, help="the shipped Verilog model")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "bench", "domino_model"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()

    for path in (arguments.deck, arguments.netlist, arguments.model):
        if not os.path.isfile(path):
            print(f"domino-model: FAIL, missing {path}")
            return 1

    # Run the cell and then the model with the cell's edges at each case
    def one(case):
        corner, temp = case
        folder = os.path.join(arguments.run, f"{corner}_{temp}")
        try:
            edges, samples = run_cell(arguments.deck, arguments.netlist, corner, temp, folder)
            model = run_model(arguments.model, edges, folder)
            return case, samples, model, None
        except (ModelError, OSError) as error:
            return case, None, None, str(error)

    broken = 0
    differing = 0
    print(f"domino-model: {arguments.model} against {arguments.netlist}, Y at {', '.join(map(str, SAMPLES_NS))} ns")
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for (corner, temp), samples, model, error in pool.map(one, CASES):
            label = f"{corner} {temp} C"
            if error:
                print(f"domino-model: {label} did not run: {error}")
                broken += 1
                continue
            found = differences(samples, model)
            if found:
                differing += 1
                text = ", ".join(f"{time} ns (cell {percent:.2f} %, model {value})" for time, percent, value in found)
                print(f"domino-model: {label}: Y differs at {len(found)} of {len(SAMPLES_NS)} samples: {text}")
            else:
                print(f"domino-model: {label}: Y agrees at {len(SAMPLES_NS)} samples")
    if broken:
        print(f"domino-model: FAIL, {broken} of {len(CASES)} cases did not run")
    if differing:
        print(f"domino-model: FAIL, Y differs from the model in {differing} of {len(CASES)} cases")
    if not broken and not differing:
        print(f"domino-model: PASS, the model agrees with the cell in {len(CASES)} cases")
    return 1 if broken or differing else 0


if __name__ == "__main__":
    sys.exit(main())
