# Gate bench logic and judging

import argparse
import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import gates  # noqa: E402
from measure import BenchError  # noqa: E402


class Expected(unittest.TestCase):
    def test_and2_and_xor2_values(self):
        for gate, logic in (("and2", lambda a, b: a & b), ("xor2", lambda a, b: a ^ b)):
            print(f"expected: {gate} reads the inverted sources one VPC peak earlier")
            bench = gates.GateBench(gate, "tt", 25, "5f")
            values = bench.expected()
            a, b = bench.bits["s0a"], bench.bits["s0b"]
            for index in range(2, bench.pulses):
                self.assertEqual(values["s1a"][index], 1 - a[index])
                self.assertEqual(values["s2"][index], logic(1 - a[index - 1], 1 - b[index - 1]))
                self.assertEqual(values["s3"][index], 1 - values["s2"][index])
                self.assertEqual(values["s4"][index], 1 - values["s3"][index - 1])
            self.assertIsNone(values["s2"][0])

    def test_every_transition_once(self):
        print("expected: the judged evaluations hold all 16 input transitions")
        counts = gates.GateBench("xor2", "tt", 25, "5f").transitions()
        self.assertEqual(len(counts), 16)
        self.assertGreaterEqual(min(counts.values()), 1)

    def test_missing_transition_is_refused(self):
        print("expected: data that misses one of the 16 input transitions is refused")
        order = gates.ORDER
        self.addCleanup(setattr, gates, "ORDER", order)
        gates.ORDER = order[:-1]
        with self.assertRaisesRegex(BenchError, "of 16 input transitions"):
            gates.GateBench("xor2", "tt", 25, "5f")

    def test_energy_over_the_whole_sequence(self):
        print("expected: the measured periods hold the whole input sequence, a whole number of times")
        evaluations = round(gates.ENERGY_PERIODS * gates.CLOCK_PERIOD / gates.DATA_PERIOD)
        self.assertEqual(evaluations % len(gates.ORDER), 0)

    def test_unknown_gate_and_corner(self):
        print("bench: an unknown gate or corner is refused")
        with self.assertRaises(BenchError):
            gates.GateBench("nand3", "tt", 25, "5f")
        with self.assertRaises(BenchError):
            gates.GateBench("and2", "nokit", 25, "5f")


class StaticInput(unittest.TestCase):
    def test_deck_holds_a_high(self):
        print("static input: the gate's A is a constant source at VDD and A_N is at VSS")
        bench = gates.GateBench("xor2", "ff", 125, "2f", static_a=True)
        deck, probes = bench.deck("gates.data")
        lines = deck.splitlines()
        self.assertIn("Vstatic_high static_high 0 1.32", lines)
        gate = next(line.split() for line in lines if line.startswith("Xs2 "))
        self.assertEqual(gate[1:5], ["static_high", "0", "s1b_y", "s1b_yn"])
        self.assertFalse(any(line.startswith(("Vs0a_bit", "Bs0a_", "Xs1a ")) for line in lines))
        self.assertNotIn("v(s1a_y)", probes)

    def test_deck_pulses_a_otherwise(self):
        print("static input: the normal deck drives A from the pulsed s1a inverter")
        deck, _ = gates.GateBench("xor2", "ff", 125, "1f").deck("gates.data")
        lines = deck.splitlines()
        gate = next(line.split() for line in lines if line.startswith("Xs2 "))
        self.assertEqual(gate[1:5], ["s1a_y", "s1a_yn", "s1b_y", "s1b_yn"])
        self.assertTrue(any(line.startswith("Vs0a_bit s0a_bit 0 PWL(") for line in lines))
        self.assertFalse(any("static_high" in line for line in lines))
        included = [line.split()[1] for line in lines if line.startswith(".include ")]
        self.assertEqual([os.path.basename(path) for path in included],
                         ["drape_lpal_inv.spice", "drape_lpal_xor2.spice"])

    def test_expected_with_a_high(self):
        for gate, logic in (("and2", lambda b: b), ("xor2", lambda b: 1 - b)):
            print(f"static input: {gate} with A high follows B alone, every B transition at least twice")
            bench = gates.GateBench(gate, "ff", 125, "2f", static_a=True)
            values = bench.expected()
            self.assertNotIn("s1a", values)
            for index in range(2, bench.pulses):
                self.assertEqual(values["s2"][index], logic(values["s1b"][index - 1]))
            counts = bench.transitions()
            self.assertEqual(sorted(counts), [((1, b), (1, c)) for b in (0, 1) for c in (0, 1)])
            self.assertGreaterEqual(min(counts.values()), 2)

    def test_misses_run_apart(self):
        print("static input: the listed miss is the XOR2 at ff 125 C 2 fF, run only when asked")
        self.assertEqual(gates.MISSES, [("xor2", ("ff", 125, "2f"))])
        jobs = gates.job_list(["xor2"], [("ff", 125, "1f")], "with", {}, "run")
        self.assertEqual([(job[0], job[1], job[5]) for job in jobs],
                         [("xor2", ("ff", 125, "1f"), False), ("xor2", ("ff", 125, "2f"), True)])
        self.assertEqual(len({job[4] for job in jobs}), 2)
        self.assertEqual([job[5] for job in gates.job_list(["and2", "xor2"], gates.CASES, "only", {}, "run")],
                         [True])
        self.assertFalse(any(job[5] for job in gates.job_list(["and2"], gates.CASES, "with", {}, "run")))
        self.assertFalse(any(job[5] for job in gates.job_list(["xor2"], gates.CASES, "without", {}, "run")))


class Measure(unittest.TestCase):
    def synthetic(self, bench, flip=None):
        vdd = bench.vdd
        time = numpy.linspace(0, bench.stop, 4001)
        data = {"time": time}
        for name in ("vpc", "vpcb", "vdd"):
            data[f"v({name})"] = numpy.full_like(time, vdd)
            data[f"i(v{name})"] = numpy.zeros_like(time)
        for node, row in bench.expected().items():
            if bench.nodes[node][1] is None:
                continue
            phase = bench.nodes[node][0]
            y = numpy.zeros_like(time)
            y_n = numpy.zeros_like(time)
            for index, bit in enumerate(row):
                if bit is None:
                    continue
                level = vdd if bit else 0.0
                if (node, index) == flip:
                    level = vdd - level
                window = numpy.abs(time - bench.peak(phase, index)) < gates.DATA_PERIOD / 4
                y[window] = level
                y_n[window] = vdd - level
            data[f"v({node}_y)"] = y
            data[f"v({node}_yn)"] = y_n
        return data

    def test_one_wrong_rail(self):
        print("measure: a clean run has no error, one flipped peak gives exactly one")
        bench = gates.GateBench("and2", "tt", 25, "5f")
        self.assertEqual(bench.measure(self.synthetic(bench))["errors"], 0)
        self.assertEqual(bench.measure(self.synthetic(bench, flip=("s2", 20)))["errors"], 1)

    def test_worst_levels(self):
        print("measure: the run carries the highest low and lowest high over every stage")
        bench = gates.GateBench("and2", "tt", 25, "5f")
        clean = bench.measure(self.synthetic(bench))
        self.assertEqual((clean["highest_low"], clean["lowest_high"]), (0.0, bench.vdd))
        flipped = bench.measure(self.synthetic(bench, flip=("s3", 20)))
        self.assertEqual((flipped["highest_low"], flipped["lowest_high"]), (bench.vdd, 0.0))
        self.assertEqual(flipped["levels"]["s3"]["highest_low"], bench.vdd)
        self.assertEqual(flipped["levels"]["s2"]["highest_low"], 0.0)

    def test_one_wrong_rail_with_a_high(self):
        print("measure: with A held high a clean run has no error, one flipped gate peak gives exactly one")
        bench = gates.GateBench("xor2", "ff", 125, "2f", static_a=True)
        self.assertEqual(bench.measure(self.synthetic(bench))["errors"], 0)
        self.assertEqual(bench.measure(self.synthetic(bench, flip=("s2", 20)))["errors"], 1)

    def test_one_wrong_rail_with_the_gate_on_vpc(self):
        for gate in gates.GATES:
            print(f"measure: {gate} on vpc, a clean run has no error, one flipped peak gives exactly one")
            bench = gates.GateBench(gate, "tt", 25, "5f", gate_phase="vpc")
            self.assertEqual(bench.measure(self.synthetic(bench))["errors"], 0)
            for node in ("s2", "s3"):
                self.assertEqual(bench.measure(self.synthetic(bench, flip=(node, 20)))["errors"], 1)

    def test_missing_probe(self):
        print("measure: a missing probe fails")
        bench = gates.GateBench("and2", "tt", 25, "5f")
        data = self.synthetic(bench)
        del data["v(s3_yn)"]
        with self.assertRaises(KeyError):
            bench.measure(data)


class Verdict(unittest.TestCase):
    @staticmethod
    def result(errors, static_a=False, failed=None, source="schematic"):
        result = {"gate": "and2", "gate_phase": "vpcb", "corner": "ff", "temp": 125,
                  "load": "2f" if static_a else "1f", "static_a": static_a, "role": "miss" if static_a else "cell",
                  "source": source}
        if failed:
            result["failed"] = failed
        else:
            result.update(errors=errors, judged=136, wrong=[("s2", 100.0)] * errors)
        return result

    def verdict(self, results):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = gates.verdict(results)
        return status, output.getvalue()

    def test_miss_with_one_wrong_rail(self):
        print("verdict: a listed miss with one wrong rail is reported and passes, a normal case with one fails")
        status, output = self.verdict([self.result(0), self.result(1, static_a=True)])
        self.assertEqual(status, 0)
        self.assertIn("gates: listed miss, schematic and2_vpcb at ff 125 C 2f, A held high has 1 of 136 wrong rails",
                      output)
        self.assertIn("gates: PASS on the schematics", output)
        status, output = self.verdict([self.result(1), self.result(1, static_a=True)])
        self.assertEqual(status, 1)
        self.assertIn("gates: FAIL, schematic and2_vpcb at ff 125 C 1f has 1 wrong rails", output)

    def test_miss_that_passes(self):
        print("verdict: a listed miss without a wrong rail is reported loudly and passes")
        status, output = self.verdict([self.result(0), self.result(0, static_a=True)])
        self.assertEqual(status, 0)
        self.assertIn("gates: LISTED MISS PASSED, schematic and2_vpcb at ff 125 C 2f, A held high "
                      "has no wrong rail in 136.", output)
        self.assertIn("bench:gates_static_input", output)

    def test_miss_that_crashes(self):
        print("verdict: a listed miss that did not run fails")
        status, output = self.verdict([self.result(0), self.result(0, static_a=True, failed="ngspice failed")])
        self.assertEqual(status, 1)
        self.assertIn("gates: FAIL, schematic and2_vpcb at ff 125 C 2f, A held high did not run: ngspice failed",
                      output)


INVERTER_PORTS = "A A_N MODE MODE_N Y Y_N {clock} VDD VSS"
GATE_PORTS = "A A_N B B_N MODE MODE_N Y Y_N {clock} VDD VSS"


# Write the six phase-specific netlists, each a subcircuit of the file's name with a VPC or VPCB port
def write_extracted(folder, skip=(), clocks=None):
    for cell, ports in (("drape_lpal_inv", INVERTER_PORTS), ("drape_lpal_and2", GATE_PORTS),
                        ("drape_lpal_xor2", GATE_PORTS)):
        for phase in gates.PHASES:
            name = f"{cell}_{phase}"
            if name in skip:
                continue
            clock = (clocks or {}).get(name, phase.upper())
            with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
                handle.write(f"* {name}\n.subckt {name} {ports.format(clock=clock)}\nR1 Y VSS 1k\n.ends\n")


class Extracted(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_deck_places_each_phase(self):
        print("extracted: vpc nodes place the _vpc cells, vpcb nodes the _vpcb cells, each file included once")
        write_extracted(self.folder.name)
        cells = gates.extracted_cells("and2", self.folder.name)
        bench = gates.GateBench("and2", "tt", 25, "1f", cells=cells)
        deck, _ = bench.deck("gates.data")
        lines = deck.splitlines()
        included = [line.split()[1] for line in lines if line.startswith(".include ")]
        self.assertEqual(sorted(included), sorted(os.path.abspath(path) for path, _ in cells.values()))
        self.assertEqual(len(included), 4)
        placed = {line.split()[0][1:]: line.split() for line in lines if line.startswith("Xs")}
        for node, (phase, cell, _) in gates.NODES.items():
            if cell is None:
                continue
            name = f"drape_lpal_{'inv' if cell == 'inv' else 'and2'}_{phase}"
            words = placed.pop(node)
            self.assertEqual(words[-1], name)
            ports = (INVERTER_PORTS if cell == "inv" else GATE_PORTS).format(clock=phase.upper()).split()
            self.assertEqual(dict(zip(ports, words[1:-1]))[phase.upper()], phase)
        self.assertEqual(placed, {})

    def test_missing_file(self):
        print("extracted: a missing netlist or subcircuit fails the run")
        write_extracted(self.folder.name, skip=("drape_lpal_and2_vpcb",))
        with self.assertRaises(BenchError):
            gates.GateBench("and2", "tt", 25, "1f", cells=gates.extracted_cells("and2", self.folder.name))
        job = gates.job_list(["and2"], [("tt", 25, "1f")], "without", {}, os.path.join(self.folder.name, "run"),
                             self.folder.name)[0]
        result = gates.run_one(job)
        self.assertIn("does not exist", result["failed"])
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(gates.verdict([result]), 1)
        cells = gates.extracted_cells("xor2", self.folder.name)
        cells[("inv", "vpc")] = (cells[("inv", "vpc")][0], "drape_lpal_inv_vpc_missing")
        with self.assertRaises(BenchError):
            gates.GateBench("xor2", "tt", 25, "1f", cells=cells)

    def test_wrong_phase(self):
        print("extracted: a VPCB port or a _vpcb cell placed at vpc is refused")
        write_extracted(self.folder.name, clocks={"drape_lpal_inv_vpc": "VPCB"})
        with self.assertRaisesRegex(BenchError, "power-clock port VPCB"):
            gates.GateBench("and2", "tt", 25, "1f", cells=gates.extracted_cells("and2", self.folder.name))
        write_extracted(self.folder.name)
        cells = gates.extracted_cells("and2", self.folder.name)
        cells[("inv", "vpc")] = cells[("inv", "vpcb")]
        with self.assertRaisesRegex(BenchError, "vpcb variant"):
            gates.GateBench("and2", "tt", 25, "1f", cells=cells)
        write_extracted(self.folder.name, clocks={"drape_lpal_xor2_vpcb": "PC VPCB"})
        with self.assertRaisesRegex(BenchError, "2 power-clock ports"):
            gates.GateBench("xor2", "tt", 25, "1f", cells=gates.extracted_cells("xor2", self.folder.name))

    def test_plan(self):
        print("extracted: --extracted runs EXTRACTED_CASES without the listed misses, in folders of their own")
        write_extracted(self.folder.name)
        self.assertEqual(len(gates.EXTRACTED_CASES), 12)
        _, jobs = gates.plan(["--extracted", self.folder.name, "--run", "run"])
        self.assertEqual([(job[0], job[7], job[1]) for job in jobs],
                         [(gate, phase, case) for gate in ("and2", "xor2") for phase in gates.PHASES
                          for case in gates.EXTRACTED_CASES])
        self.assertFalse(any(job[5] for job in jobs))
        self.assertTrue(all(os.path.basename(job[4]).startswith("extracted_") for job in jobs))
        self.assertTrue(all(job[6] == os.path.abspath(self.folder.name) for job in jobs))
        _, jobs = gates.plan(["--extracted", self.folder.name, "--misses", "only"])
        self.assertEqual([(job[0], job[1], job[5]) for job in jobs], [("xor2", ("ff", 125, "2f"), True)])
        _, jobs = gates.plan(["--gate", "and2"])
        self.assertEqual([job[1] for job in jobs], gates.CASES)
        self.assertEqual({job[7] for job in jobs}, {"vpcb"})
        self.assertFalse(any(job[6] for job in jobs))
        self.assertFalse(any(os.path.basename(job[4]).startswith("extracted_") for job in jobs))

    def test_ci_list(self):
        print("extracted: --list ci leaves out every schematic case that the extracted bench runs")
        _, jobs = gates.plan(["--list", "ci", "--gate", "and2", "--misses", "without"])
        self.assertEqual([job[1] for job in jobs], gates.CI_CASES)
        self.assertEqual(len(gates.CI_CASES), 5)
        self.assertFalse(set(gates.CI_CASES) & set(gates.EXTRACTED_CASES))
        self.assertTrue(set(gates.CASES) - set(gates.CI_CASES) <= set(gates.EXTRACTED_CASES))
        _, jobs = gates.plan(["--list", "ci"])
        self.assertEqual([(job[0], job[1]) for job in jobs if job[5]], [("xor2", ("ff", 125, "2f"))])
        write_extracted(self.folder.name)
        for argv in (["--list", "ci", "--extracted", self.folder.name], ["--list", "ci", "--case", "ff,25,5f"],
                     ["--list", "some"]):
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                gates.plan(argv)

    def test_case(self):
        print("extracted: --case takes the extracted cases only with --extracted, and a garbled case is refused")
        write_extracted(self.folder.name)
        _, jobs = gates.plan(["--extracted", self.folder.name, "--gate", "xor2", "--case", "tt,25,1f"])
        self.assertEqual([(job[1], job[7]) for job in jobs],
                         [(("tt", 25, "1f"), "vpc"), (("tt", 25, "1f"), "vpcb")])
        for argv in (["--case", "tt,25,1f"], ["--extracted", self.folder.name, "--case", "tt,25"],
                     ["--extracted", self.folder.name, "--case", "nokit,25,1f"],
                     ["--extracted", self.folder.name, "--case", "ss,cold,5f"],
                     ["--extracted", os.path.join(self.folder.name, "absent")],
                     ["--extracted", self.folder.name, "--netlist", "inv=x.spice"]):
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                gates.plan(argv)


class GatePhase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_deck_places_each_phase(self):
        print("gate phase: on vpc the gate places its _vpc cell, s1a, s1b and s3 the inverter's _vpcb cell")
        write_extracted(self.folder.name)
        cells = gates.extracted_cells("xor2", self.folder.name)
        deck, _ = gates.GateBench("xor2", "tt", 25, "1f", cells=cells, gate_phase="vpc").deck("gates.data")
        placed = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("Xs")}
        wanted = {"Xs1a": ("inv", "vpcb"), "Xs1b": ("inv", "vpcb"), "Xs2": ("xor2", "vpc"),
                  "Xs3": ("inv", "vpcb"), "Xs4": ("inv", "vpc")}
        self.assertEqual(sorted(placed), sorted(wanted))
        for instance, (cell, phase) in wanted.items():
            words = placed[instance]
            self.assertEqual(words[-1], f"drape_lpal_{cell}_{phase}")
            ports = (INVERTER_PORTS if cell == "inv" else GATE_PORTS).format(clock=phase.upper()).split()
            self.assertEqual(dict(zip(ports, words[1:-1]))[phase.upper()], phase)
        self.assertEqual(dict(zip(GATE_PORTS.split(), placed["Xs2"][1:5])),
                         {"A": "s1a_y", "A_N": "s1a_yn", "B": "s1b_y", "B_N": "s1b_yn"})

    def test_sources_follow_their_clock(self):
        for gate_phase, clock, offset in (("vpc", "vpc", 0.0), ("vpcb", "vpcb", -0.5)):
            print(f"gate phase: with the gate on {gate_phase} the sources run on {clock}, edges at its troughs")
            deck, _ = gates.GateBench("and2", "tt", 25, "5f", gate_phase=gate_phase).deck("gates.data")
            lines = deck.splitlines()
            for node in ("s0a", "s0b"):
                self.assertIn(f"B{node}_y {node}_y 0 V=v({clock})*v({node}_bit)", lines)
                self.assertIn(f"B{node}_yn {node}_yn 0 V=v({clock})*(1-v({node}_bit))", lines)
                pwl = next(line for line in lines if line.startswith(f"V{node}_bit "))
                values = [float(word) for word in pwl[pwl.index("(") + 1:pwl.rindex(")")].split()]
                edges = values[2::4]
                self.assertEqual(len(edges), gates.GateBench("and2", "tt", 25, "5f").pulses - 1)
                for index, edge in enumerate(edges, start=1):
                    self.assertAlmostEqual(edge / gates.DATA_PERIOD, index + offset, places=9)

    def test_expected_values(self):
        for gate, logic in (("and2", lambda a, b: a & b), ("xor2", lambda a, b: a ^ b)):
            for gate_phase in gates.PHASES:
                print(f"gate phase: {gate} on {gate_phase} reads the inverted sources half a period earlier")
                bench = gates.GateBench(gate, "tt", 25, "5f", gate_phase=gate_phase)
                self.assertEqual(bench.nodes["s2"][0], gate_phase)
                values = bench.expected()
                a, b = bench.bits["s0a"], bench.bits["s0b"]
                for index in range(2, bench.pulses):
                    self.assertEqual(values["s2"][index], logic(1 - a[index - 1], 1 - b[index - 1]))

                # Check every cell against its inputs' peak half a period before its own
                for node, (phase, cell, inputs) in bench.nodes.items():
                    if cell is None:
                        continue
                    for index, bit in enumerate(values[node]):
                        at = bench.peak(phase, index) - gates.DATA_PERIOD / 2
                        read = []
                        for source in inputs:
                            before = round((at - bench.peak(bench.nodes[source][0], 0)) / gates.DATA_PERIOD)
                            self.assertAlmostEqual(bench.peak(bench.nodes[source][0], before), at, delta=1e-15)
                            read.append(values[source][before] if before >= 0 else None)
                        if None in read:
                            self.assertIsNone(bit)
                        elif cell == "inv":
                            self.assertEqual(bit, 1 - read[0])
                        else:
                            self.assertEqual(bit, logic(*read))

    def test_every_transition_once(self):
        for gate in gates.GATES:
            for gate_phase in gates.PHASES:
                print(f"gate phase: {gate} on {gate_phase} sees all 16 input transitions")
                counts = gates.GateBench(gate, "tt", 25, "5f", gate_phase=gate_phase).transitions()
                self.assertEqual(len(counts), 16)
                self.assertGreaterEqual(min(counts.values()), 1)

    def test_static_a_on_vpcb_only(self):
        print("gate phase: the listed miss runs with the gate on vpcb only")
        with self.assertRaises(BenchError):
            gates.GateBench("xor2", "ff", 125, "2f", static_a=True, gate_phase="vpc")
        self.assertEqual([job[5] for job in gates.job_list(["xor2"], [], "only", {}, "run", None, ("vpc",))], [])
        jobs = gates.job_list(["xor2"], [("ff", 125, "1f")], "with", {}, "run", None, gates.PHASES)
        self.assertEqual([(job[7], job[5]) for job in jobs], [("vpc", False), ("vpcb", False), ("vpcb", True)])

    def test_extracted_runs_both(self):
        print("gate phase: --extracted places both phases of every gate, 24 runs each in folders of their own")
        write_extracted(self.folder.name)
        _, jobs = gates.plan(["--extracted", self.folder.name, "--run", "run"])
        self.assertEqual(len(jobs), 48)
        for gate in gates.GATES:
            self.assertEqual(sum(job[0] == gate for job in jobs), 24)
            for gate_phase in gates.PHASES:
                self.assertEqual(sum(job[0] == gate and job[7] == gate_phase for job in jobs), 12)
        self.assertEqual(len({job[4] for job in jobs}), 48)
        self.assertIn(os.path.join("run", "extracted_and2_vpc_tt_25_5f"), [job[4] for job in jobs])
        _, jobs = gates.plan(["--extracted", self.folder.name, "--gate", "and2", "--gate-phase", "vpc"])
        self.assertEqual({job[7] for job in jobs}, {"vpc"})
        self.assertEqual(len(jobs), 12)
        _, jobs = gates.plan(["--gate", "xor2", "--gate-phase", "both", "--run", "run"])
        self.assertEqual(len(jobs), 2 * len(gates.CASES) + 1)
        self.assertEqual(len({job[4] for job in jobs}), len(jobs))

    def test_result_names_the_phase(self):
        print("gate phase: the result carries the gate phase and its description names it")
        write_extracted(self.folder.name, skip=("drape_lpal_and2_vpc",))
        job = gates.job_list(["and2"], [("tt", 25, "5f")], "without", {}, os.path.join(self.folder.name, "run"),
                             self.folder.name, ("vpc",))[0]
        result = gates.run_one(job)
        self.assertIn("does not exist", result["failed"])
        self.assertEqual(result["gate_phase"], "vpc")
        self.assertEqual(gates.describe(result), "extracted and2_vpc at tt 25 C 5f")
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(gates.verdict([result]), 1)

    def test_bad_phase(self):
        print("gate phase: an unknown gate phase is refused")
        for gate_phase in ("pc", "both", "VPC"):
            with self.assertRaises(BenchError):
                gates.GateBench("and2", "tt", 25, "5f", gate_phase=gate_phase)
        for argv in (["--gate-phase", "pc"], ["--gate-phase", "VPC"], ["--gate-phase"]):
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                gates.plan(argv)
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            gates.plan(["--gate-phase", "vpc", "--misses", "only"])


class Arguments(unittest.TestCase):
    def test_case_and_netlist(self):
        print("arguments: a garbled case or netlist is refused")
        self.assertEqual(gates.case_of("ff,125,5f"), ("ff", 125, "5f"))
        for text in ("ff,125", "ff,hot,5f", "ff,100,5f", "tt,25,1f"):
            with self.assertRaises(argparse.ArgumentTypeError):
                gates.case_of(text)
        self.assertEqual(gates.case_of("tt,25,1f", gates.CASES + gates.EXTRACTED_CASES), ("tt", 25, "1f"))
        with self.assertRaises(argparse.ArgumentTypeError):
            gates.netlist_of("nand3=x.spice")
        with self.assertRaises(argparse.ArgumentTypeError):
            gates.netlist_of("and2=")


if __name__ == "__main__":
    unittest.main()
