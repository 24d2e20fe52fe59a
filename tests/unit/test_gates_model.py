# Gate bench logic and judging

import argparse
import os
import sys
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

    def test_every_transition_twice(self):
        print("expected: the data holds all 16 input transitions at least twice")
        counts = gates.GateBench("xor2", "tt", 25, "5f").transitions()
        self.assertEqual(len(counts), 16)
        self.assertGreaterEqual(min(counts.values()), 2)

    def test_unknown_gate_and_corner(self):
        print("bench: an unknown gate or corner is refused")
        with self.assertRaises(BenchError):
            gates.GateBench("nand3", "tt", 25, "5f")
        with self.assertRaises(BenchError):
            gates.GateBench("and2", "nokit", 25, "5f")


class Measure(unittest.TestCase):
    def synthetic(self, bench, flip=None):
        vdd = bench.vdd
        time = numpy.linspace(0, bench.stop, 4001)
        data = {"time": time}
        for name in ("vpc", "vpcb", "vdd"):
            data[f"v({name})"] = numpy.full_like(time, vdd)
            data[f"i(v{name})"] = numpy.zeros_like(time)
        for node, row in bench.expected().items():
            if gates.NODES[node][1] is None:
                continue
            phase = gates.NODES[node][0]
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

    def test_missing_probe(self):
        print("measure: a missing probe fails")
        bench = gates.GateBench("and2", "tt", 25, "5f")
        data = self.synthetic(bench)
        del data["v(s3_yn)"]
        with self.assertRaises(KeyError):
            bench.measure(data)


class Arguments(unittest.TestCase):
    def test_case_and_netlist(self):
        print("arguments: a garbled case or netlist is refused")
        self.assertEqual(gates.case_of("ff,125,5f"), ("ff", 125, "5f"))
        for text in ("ff,125", "ff,hot,5f", "ff,100,5f"):
            with self.assertRaises(argparse.ArgumentTypeError):
                gates.case_of(text)
        with self.assertRaises(argparse.ArgumentTypeError):
            gates.netlist_of("nand3=x.spice")
        with self.assertRaises(argparse.ArgumentTypeError):
            gates.netlist_of("and2=")


if __name__ == "__main__":
    unittest.main()
