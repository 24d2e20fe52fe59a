# Table of the extracted gate bench

import copy
import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "bench", "gates_table.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import gates_table  # noqa: E402

RESULT = {"gate": "xor2", "gate_phase": "vpc", "corner": "ff", "temp": 125, "load": "1f", "errors": 0,
          "judged": 223, "highest_low": 0.3, "lowest_high": 1.3, "energy_per_cycle_total_fj": 254.4,
          "static_a": False, "role": "cell", "source": "extracted"}


def pair(vpc=None, vpcb=None):
    first = dict(copy.deepcopy(RESULT), **(vpc or {}))
    second = dict(copy.deepcopy(RESULT), gate_phase="vpcb", judged=222, **(vpcb or {}))
    return [first, second]


class GatesTable(unittest.TestCase):
    def write(self, content):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = os.path.join(folder.name, "gates.json")
        with open(path, "w") as handle:
            handle.write(content if isinstance(content, str) else json.dumps(content))
        return path

    def run_script(self, content):
        return subprocess.run([sys.executable, SCRIPT, self.write(content), "--run", "a test run"],
                              capture_output=True, text=True)

    def test_table_names_both_phases(self):
        print("gates_table: a row gives wrong rails and energy of VPC then VPCB")
        result = self.run_script(pair(vpcb={"errors": 2, "energy_per_cycle_total_fj": 250.0}))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("   * - ff 125 °C, 1 fF\n     - 0 of 223, 2 of 222\n", result.stdout)
        self.assertIn("     - 254.4, 250.0", result.stdout)
        self.assertIn("a test run", result.stdout.splitlines()[0])

    def test_worst_levels_either_phase(self):
        print("gates_table: the highest low and the lowest high are found in either phase")
        for low, high in ((0.4, 1.2), (0.2, 1.35)):
            cases = gates_table.load(self.write(pair(vpcb={"highest_low": low, "lowest_high": high})))
            self.assertEqual(gates_table.worst(cases[("xor2", "ff", 125, "1f")]), (max(low, 0.3), min(high, 1.3)))
            cases = gates_table.load(self.write(pair(vpc={"highest_low": low, "lowest_high": high})))
            self.assertEqual(gates_table.worst(cases[("xor2", "ff", 125, "1f")]), (max(low, 0.3), min(high, 1.3)))

    def test_load_names(self):
        print("gates_table: 100f is written 0.1 pF and 5f 5 fF")
        self.assertEqual(gates_table.load_name("100f"), "0.1 pF")
        self.assertEqual(gates_table.load_name("5f"), "5 fF")

    def test_listed_miss_left_out(self):
        print("gates_table: a listed miss run with A held high is not a row")
        results = pair() + [dict(RESULT, load="2f", static_a=True, errors=43)]
        result = self.run_script(results)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("2 fF", result.stdout)

    def test_refusals(self):
        print("gates_table: a missing, garbled, crashed, half or doubled input fails")
        crashed = pair()
        crashed[1] = {"failed": "ngspice stopped", "gate": "xor2", "gate_phase": "vpcb"}
        lacking = pair()
        del lacking[0]["highest_low"]
        doubled = pair() + [copy.deepcopy(pair()[0])]
        for content, message in (("{not json", "cannot read"), ([], "holds no results"), (crashed, "did not run"),
                                 (pair()[:1], "lacks phase vpcb"), (lacking, "lacks highest_low"),
                                 (doubled, "twice"), ([dict(RESULT, gate_phase="vpx")], "unknown gate phase")):
            result = self.run_script(content)
            self.assertEqual(result.returncode, 1, message)
            self.assertIn(message, result.stderr)
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(ROOT, "nothing.json"), "--run", "x"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)


if __name__ == "__main__":
    unittest.main()
