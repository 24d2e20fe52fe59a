#!/usr/bin/env python3
# Power-clocked chain bench

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import BenchError, energy, held_window, judge, judge_held, read_table, value_at  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", 1.2),
    "ss": ("mos_ss", 1.08),
    "ff": ("mos_ff", 1.32),
}

CLOCK_HZ = 20e6
DATA_PERIOD = 1 / CLOCK_HZ
CLOCK_PERIOD = 4 * DATA_PERIOD
MODE_EDGE = 0.2e-9
MODE_LINES = ("mode1", "mode2", "mode1_n", "mode2_n")

# Input data. A PAL chain's input runs through 0011, which holds each of the four transitions once. An LPAL
# chain's first section runs for two evaluations in each clock period, and its windows run through 00, 11,
# 01 and 10, so that every transition comes once at each place in the window, the first evaluation after a
# standby included. While the section holds, its input rail changes and changes back. The energy study's
# workload alternates each clock period instead.
DATA = ("transitions", "alternating")
PAL_CYCLE = (0, 0, 1, 1)
LPAL_WINDOWS = ((0, 0), (1, 1), (0, 1), (1, 0))
PERIODS = {"transitions": (6, 4), "alternating": (12, 8)}


class Chain:
    def __init__(self, kind, cells, stages=8, periods=None, data="transitions", inner_load=5e-15,
                 end_load=100e-15, corner="tt", temp=25, netlists=(), judge_from=1, energy_periods=None):
        if kind not in ("pal", "lpal"):
            raise BenchError(f"unknown chain {kind}")
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        if data not in DATA:
            raise BenchError(f"unknown data {data}, not one of {', '.join(DATA)}")
        periods = PERIODS[data][0] if periods is None else periods
        energy_periods = PERIODS[data][1] if energy_periods is None else energy_periods
        if stages < 2 or periods <= energy_periods or energy_periods < 1:
            raise BenchError("a chain needs two stages and more periods than it measures")
        self.kind = kind
        self.cells = cells
        self.stages = stages
        self.periods = periods
        self.data = data
        self.inner_load = inner_load
        self.end_load = end_load
        self.corner = corner
        self.temp = temp
        self.netlists = list(netlists)
        self.judge_from = judge_from
        self.energy_periods = energy_periods
        self.section, self.vdd = CORNERS[corner]
        self.stop = periods * CLOCK_PERIOD

        # Give one bit to every VPCB pulse, including the one at time zero
        pulses = int(round(self.stop / DATA_PERIOD)) + 1
        self.bits = [self.bit(index) for index in range(pulses)]

    def bit(self, index):
        if self.data == "alternating":
            return (index // 4) % 2
        if self.kind == "pal":
            return PAL_CYCLE[index % len(PAL_CYCLE)]
        window = LPAL_WINDOWS[(index // 4) % len(LPAL_WINDOWS)]
        return (window[0], window[1], 1 - window[1], window[1])[index % 4]

    # Give a stage's phase and peak times, stage 0 being the input
    def phase(self, stage):
        return "vpcb" if stage % 2 == 0 else "vpc"

    def peak(self, stage, index):
        return index * DATA_PERIOD + (DATA_PERIOD / 2 if self.phase(stage) == "vpc" else 0.0)

    # Pick a stage's mode line in the energy-saving scheme
    def mode(self, stage):
        return "clk" if stage <= self.stages // 2 else "clkb"

    def active(self, stage, at):
        if self.kind == "pal":
            return True
        # A stage runs while its mode line is low
        clock_high = (at % CLOCK_PERIOD) >= CLOCK_PERIOD / 2
        return not clock_high if self.mode(stage) == "clk" else clock_high

    # Work out each stage's value and activity at its peaks, None until defined
    def expected(self):
        count = int(round(self.stop / DATA_PERIOD)) + 1
        values = {0: {self.peak(0, index): (bit, True) for index, bit in enumerate(self.bits)}}
        for stage in range(1, self.stages + 1):
            values[stage] = {}
            value = None
            for index in range(count):
                at = self.peak(stage, index)
                if at > self.stop:
                    break
                live = self.active(stage, at - DATA_PERIOD / 4)
                if live:
                    source = self.latest(values[stage - 1], at - DATA_PERIOD / 2)
                    value = None if source is None else 1 - source
                values[stage][at] = (value, live)
        return values

    # Count the first stage's input transitions from each judged evaluation's last one, by its place in its
    # run of evaluations: 0 for the first after a standby (and every evaluation of a PAL chain), 1 for the next
    def transitions(self):
        expected = self.expected()
        start = self.judge_from * CLOCK_PERIOD
        counts = {}
        previous, place = None, 0
        for at, (_, live) in sorted(expected[1].items()):
            if not live:
                place = 0
                continue
            value = self.latest(expected[0], at - DATA_PERIOD / 2)
            if at >= start and previous is not None and value is not None:
                key = (place, previous, value)
                counts[key] = counts.get(key, 0) + 1
            previous = value
            place = place + 1 if self.kind == "lpal" else 0
        return counts

    # Refuse data that misses a transition at a place of the window
    def check_coverage(self):
        if self.data != "transitions":
            return
        places = (0, 1) if self.kind == "lpal" else (0,)
        counts = self.transitions()
        missing = [(place, before, after) for place in places for before in (0, 1) for after in (0, 1)
                   if counts.get((place, before, after), 0) < 1]
        extra = sorted({place for place, _, _ in counts} - set(places))
        if missing or extra:
            described = ", ".join(f"{before} to {after} at place {place}" for place, before, after in missing)
            raise BenchError(f"the chain's input data misses {described or 'no transition'}"
                             + (f" and has places {extra}" if extra else ""))

    @staticmethod
    def latest(stage_values, before):
        times = [at for at in stage_values if at <= before + 1e-15]
        if not times:
            return None
        return stage_values[max(times)][0]

    # List each stage's standby windows with the rails held low and high
    # A stage cut off at its clock's trough holds both rails low.
    def windows(self):
        if self.kind == "pal":
            return []
        expected = self.expected()
        half = CLOCK_PERIOD / 2
        found = []
        for stage in range(1, self.stages + 1):
            true_rail, false_rail = self.rails(stage)
            for index in range(self.periods):
                start = index * CLOCK_PERIOD + (half if self.mode(stage) == "clk" else 0.0)
                stop = start + half
                if stop > self.stop + 1e-15:
                    break
                offset = (start - self.peak(stage, 0)) % DATA_PERIOD
                if math.isclose(offset, DATA_PERIOD / 2, abs_tol=1e-15):
                    found.append((stage, start, stop, [true_rail, false_rail], []))
                    continue
                if not (math.isclose(offset, 0.0, abs_tol=1e-15) or math.isclose(offset, DATA_PERIOD, abs_tol=1e-15)):
                    raise BenchError(f"stage {stage} is cut off at {start:.4g} s, between its peak and trough")
                bit = self.latest(expected[stage], start)
                if bit is not None:
                    found.append((stage, start, stop, [false_rail if bit else true_rail],
                                  [true_rail if bit else false_rail]))
        return found

    # Name a stage's rails
    @staticmethod
    def rails(stage):
        return (f"s{stage}_y", f"s{stage}_yn")

    def cell_line(self, stage):
        phase = self.phase(stage)
        name, ports = self.cells[phase]
        true_in, false_in = self.rails(stage - 1)
        true_out, false_out = self.rails(stage)
        mode = "mode1" if self.mode(stage) == "clk" else "mode2"
        nets = {
            "A": true_in, "A_N": false_in, "Y": true_out, "Y_N": false_out,
            "PC": phase, "VPC": "vpc", "VPCB": "vpcb",
            "MODE": mode, "MODE_N": mode + "_n",
            "VDD": "vdd", "VSS": "0",
        }
        try:
            connected = [nets[port.upper()] for port in ports]
        except KeyError as error:
            raise BenchError(f"cell {name} has a port the chain cannot drive: {error}") from error
        if self.kind == "pal" and "MODE" in [port.upper() for port in ports]:
            raise BenchError(f"cell {name} has a MODE port, which a PAL chain does not drive")
        if self.kind == "lpal" and "MODE" not in [port.upper() for port in ports]:
            raise BenchError(f"cell {name} has no MODE port")
        return f"X{stage} {' '.join(connected)} {name}"

    # Write the deck
    def deck(self, table):
        vdd = self.vdd
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                              "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                            "libs.tech", "ngspice", "osdi")
        lines = [f"{self.kind} chain of {self.stages} stages, {self.corner} {vdd} V {self.temp} C",
                 f".lib {models} {self.section}"]
        lines += [f".include {os.path.abspath(path)}" for path in self.netlists]
        lines += [f".temp {self.temp}", ""]

        # Drive the supply and the power clocks, 180 degrees apart
        lines += [f"Vvdd vdd 0 {vdd}",
                  f"Vvpc vpc 0 SIN({vdd / 2} {vdd / 2} {CLOCK_HZ} 0 0 -90)",
                  f"Vvpcb vpcb 0 SIN({vdd / 2} {vdd / 2} {CLOCK_HZ} 0 0 90)"]

        # Drive the mode lines, edges at VPCB peaks
        half = CLOCK_PERIOD / 2
        lines += [f"Vmode1 mode1 0 PULSE(0 {vdd} {half} {MODE_EDGE} {MODE_EDGE} {half - MODE_EDGE} {CLOCK_PERIOD})",
                  f"Vmode2 mode2 0 PULSE({vdd} 0 {half} {MODE_EDGE} {MODE_EDGE} {half - MODE_EDGE} {CLOCK_PERIOD})",
                  f"Vmode1_n mode1_n 0 PULSE({vdd} 0 {half} {MODE_EDGE} {MODE_EDGE} {half - MODE_EDGE} {CLOCK_PERIOD})",
                  f"Vmode2_n mode2_n 0 PULSE(0 {vdd} {half} {MODE_EDGE} {MODE_EDGE} {half - MODE_EDGE} {CLOCK_PERIOD})"]

        # Drive the input bits, changing at VPCB troughs
        points = [f"0 {self.bits[0]}"]
        for index in range(1, len(self.bits)):
            edge = index * DATA_PERIOD - DATA_PERIOD / 2
            points.append(f"{edge:.6e} {self.bits[index - 1]} {edge + 1e-12:.6e} {self.bits[index]}")
        lines += ["Vbit bit 0 PWL(" + " ".join(points) + ")"]

        # Make the ideal dual-rail input that decays with VPCB
        true_in, false_in = self.rails(0)
        lines += [f"Bin_y {true_in} 0 V=v(vpcb)*v(bit)",
                  f"Bin_yn {false_in} 0 V=v(vpcb)*(1-v(bit))",
                  f"Cin_y {true_in} 0 {self.end_load}",
                  f"Cin_yn {false_in} 0 {self.end_load}", ""]

        # Place the stages and loads
        for stage in range(1, self.stages + 1):
            lines.append(self.cell_line(stage))
            load = self.end_load if stage == self.stages else self.inner_load
            for rail in self.rails(stage):
                lines.append(f"C{rail} {rail} 0 {load}")
        lines.append("")

        probes = ["v(vpc)", "v(vpcb)", "v(vdd)", "i(vvpc)", "i(vvpcb)", "i(vvdd)"]
        if self.kind == "lpal":
            probes += [f"v({line})" for line in MODE_LINES] + [f"i(v{line})" for line in MODE_LINES]
        for stage in range(1, self.stages + 1):
            probes += [f"v({rail})" for rail in self.rails(stage)]
        lines += [f".tran 0.05n {self.stop:.6e} 0 0.1n", ""] + control(osdi, table, probes)
        return "\n".join(lines) + "\n", probes

    # Simulate and measure
    def run(self, folder):
        self.check_coverage()
        os.makedirs(folder, exist_ok=True)
        table = os.path.join(folder, "chain.data")
        deck_text, probes = self.deck(table)
        return self.measure(simulate(os.path.join(folder, "chain.sp"), deck_text, table, probes, self.stop))

    def measure(self, data):
        # Refuse a run that lacks a probe
        sources = ["vpc", "vpcb", "vdd"] + (list(MODE_LINES) if self.kind == "lpal" else [])
        needed = ["time"] + [f"v({rail})" for stage in range(1, self.stages + 1) for rail in self.rails(stage)]
        needed += [f"v({source})" for source in sources] + [f"i(v{source})" for source in sources]
        missing = [name for name in needed if name not in data]
        if missing:
            raise BenchError(f"the run lacks {', '.join(missing)}")
        uneven = [name for name in needed if len(data[name]) != len(data["time"])]
        if uneven:
            raise BenchError(f"{', '.join(uneven)} and the time axis differ in length")

        time = data["time"]
        samples = []
        expected = self.expected()
        start = self.judge_from * CLOCK_PERIOD
        for stage in range(1, self.stages + 1):
            true_rail, false_rail = (f"v({rail})" for rail in self.rails(stage))
            for at, (bit, live) in sorted(expected[stage].items()):
                if bit is None or not live or at < start:
                    continue
                y = value_at(time, data[true_rail], at)
                y_n = value_at(time, data[false_rail], at)
                high, low = (y, y_n) if bit else (y_n, y)
                samples.append({"stage": stage, "at": at, "high": high, "low": low})
        if not samples:
            raise BenchError("no peak was judged")
        wrong, levels = judge(samples, self.vdd / 2)

        # Judge held rails through each standby window
        held = []
        for stage, opening, closing, lows, highs in self.windows():
            if opening < start:
                continue
            window = held_window(time, [data[f"v({rail})"] for rail in lows], [data[f"v({rail})"] for rail in highs],
                                 opening, closing, self.vdd / 2)
            window.update(stage=stage, start=opening)
            held.append(window)
        lost, held_levels = judge_held(held)

        # Sum the energy over the last periods, returned energy negative
        stop = self.stop
        begin = stop - self.energy_periods * CLOCK_PERIOD
        drawn = {}
        for source, node in (("vpc", "vpc"), ("vpcb", "vpcb"), ("vdd", "vdd")):
            drawn[source] = energy(time, data[f"v({node})"], data[f"i(v{source})"], begin, stop) / self.energy_periods
        # Mode lines are ideal sources here, so their share is reported apart
        mode = 0.0
        if self.kind == "lpal":
            for line in MODE_LINES:
                mode += energy(time, data[f"v({line})"], data[f"i(v{line})"], begin, stop) / self.energy_periods
        return {
            "mode_energy_per_cycle_fj": mode * 1e15,
            "errors": wrong + lost,
            "wrong_rails": wrong,
            "judged": len(samples),
            "levels": {str(stage): value for stage, value in sorted(levels.items())},
            "held_lost": lost,
            "held_windows": len(held),
            "held": {str(stage): value for stage, value in sorted(held_levels.items())},
            "lost": [(window["stage"], round(window["start"] * 1e9, 3), round(window["wrong_s"] * 1e9, 3))
                     for window in held if window["lost"]][:20],
            "energy_per_cycle_fj": {source: value * 1e15 for source, value in drawn.items()},
            "energy_per_cycle_total_fj": sum(drawn.values()) * 1e15,
            "wrong": [(sample["stage"], round(sample["at"] * 1e9, 3)) for sample in samples
                      if sample["high"] <= self.vdd / 2 or sample["low"] >= self.vdd / 2][:20],
        }


# Write every probe into one table
def control(osdi, table, probes):
    return [".control",
            f"pre_osdi {osdi}/psp103.osdi",
            f"pre_osdi {osdi}/psp103_nqs.osdi",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {table} {' '.join(probes)}",
            ".endc", ".end"]


# Run one deck with ngspice and read its table; any error or a short run fails
def simulate(deck_path, deck_text, table, probes, stop):
    with open(deck_path, "w") as handle:
        handle.write(deck_text)
    if os.path.exists(table):
        os.remove(table)
    log_path = os.path.splitext(deck_path)[0] + ".log"
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from error
    if status != 0:
        raise BenchError(f"ngspice failed with status {status}, see {log_path}")
    with open(log_path) as log:
        for line in log:
            if "error" in line.lower() and "no error" not in line.lower():
                raise BenchError(f"ngspice reported '{line.strip()}', see {log_path}")
    data = read_table(table, probes)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"run stopped at {data['time'][-1]:.4g} s, see {log_path}")
    return data


# Run jobs on a pool of workers, report each result and keep them all
def farm(worker, jobs, workers, describe, json_path=None):
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(worker, jobs):
            results.append(result)
            if "failed" in result:
                state = result["failed"]
            else:
                state = f"{result.get('wrong_rails', result['errors'])} of {result['judged']} wrong, "
                if result.get("held_windows"):
                    state += f"{result['held_lost']} of {result['held_windows']} standby windows lost, "
                state += f"{result['energy_per_cycle_total_fj']:.1f} fJ per cycle"
            print(f"{describe(result)}: {state}", flush=True)
    if json_path:
        with open(json_path, "w") as handle:
            json.dump(results, handle, indent=1)
    return results


# Read a subcircuit's ports, continuation lines included
def subckt_ports(path, name):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"{path} has no subcircuit {name}")


def load(text):
    value = text.strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        farads = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except (ValueError, IndexError) as error:
        raise BenchError(f"load '{text}' is not a capacitance") from error
    if not math.isfinite(farads) or farads < 0:
        raise BenchError(f"load '{text}' is not a capacitance")
    return farads


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chain", choices=["pal", "lpal"], default="pal")
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--cell", help="one subcircuit with port PC for both phases")
    parser.add_argument("--cell-vpc")
    parser.add_argument("--cell-vpcb")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--load", default="5f")
    parser.add_argument("--data", choices=DATA, default="transitions",
                        help="every input transition at each place of the window, or the energy study's "
                        "alternating input")
    parser.add_argument("--periods", type=int, help="clock periods, by default 6 for transitions and 12 for "
                        "alternating data")
    parser.add_argument("--run", required=True)
    parser.add_argument("--json")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit non-zero on any wrong rail or held rail past VDD/2")
    arguments = parser.parse_args()

    try:
        cells = {}
        for phase in ("vpc", "vpcb"):
            name = getattr(arguments, f"cell_{phase}") or arguments.cell
            if not name:
                raise BenchError(f"no cell for {phase}")
            path = next((path for path in arguments.netlist
                         if any(line.split()[:2] == [".subckt", name] for line in open(path) if line.strip())), None)
            if path is None:
                raise BenchError(f"no netlist holds {name}")
            cells[phase] = (name, subckt_ports(path, name))
        chain = Chain(arguments.chain, cells, periods=arguments.periods, data=arguments.data,
                      inner_load=load(arguments.load), corner=arguments.corner, temp=arguments.temp,
                      netlists=arguments.netlist)
        print(f"chain: {arguments.chain} at {arguments.corner} {arguments.temp} C, inner load {arguments.load}")
        result = chain.run(arguments.run)
    except BenchError as error:
        print(f"chain: FAIL, {error}")
        return 2
    if arguments.json:
        with open(arguments.json, "w") as handle:
            json.dump(result, handle, indent=1)
    for stage, level in result["levels"].items():
        line = f"chain: stage {stage}, highest low {level['highest_low']:.3f} V, lowest high {level['lowest_high']:.3f} V"
        held = result["held"].get(stage)
        if held:
            line += f", held low {held['highest_low']:.3f} V"
            line += f", held high {held['lowest_high']:.3f} V" if held["lowest_high"] is not None else ""
            line += f", {held['lost']} of {held['windows']} windows lost"
            line += f" (longest {held['longest_wrong_s'] * 1e9:.1f} ns)" if held["lost"] else ""
        print(line)
    for stage, start, length in result["lost"]:
        print(f"chain: stage {stage} held a rail past VDD/2 for {length:.1f} ns in the window from {start:.0f} ns")
    summary = f"chain: {result['wrong_rails']} of {result['judged']} evaluations wrong"
    if result["held_windows"]:
        summary += f", {result['held_lost']} of {result['held_windows']} standby windows lost"
    print(summary)
    drawn = result["energy_per_cycle_fj"]
    print(f"chain: {result['energy_per_cycle_total_fj']:.1f} fJ per cycle (VPC {drawn['vpc']:.1f}, "
          f"VPCB {drawn['vpcb']:.1f}, VDD {drawn['vdd']:.1f}), mode lines {result['mode_energy_per_cycle_fj']:.1f} fJ")
    if arguments.require_pass and result["errors"]:
        print("chain: FAIL, wrong rails or held rails past VDD/2")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
