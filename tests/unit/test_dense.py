# Dense test block netlist

import collections
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = os.path.join(ROOT, "tests", "cases", "dense", "make_dense.py")
COMMITTED = os.path.join(ROOT, "tests", "cases", "dense", "dense.v")
TWO_INPUT = ("drape_lpal_and2", "drape_lpal_xor2")
PHASES = ("vpc", "vpcb")


# Count the instances of each master in a netlist
def masters(path):
    with open(path) as handle:
        return collections.Counter(re.findall(r"^\s+(drape_\w+)\s+\w+\s+\(", handle.read(), re.MULTILINE))


class DenseNetlist(unittest.TestCase):
    def generate(self, *options):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        out = os.path.join(folder.name, "dense.v")
        subprocess.run([sys.executable, GENERATOR, "--out", out, *options], check=True, capture_output=True)
        return out

    def test_committed_netlist_is_the_generators(self):
        print("dense: the committed netlist is what the generator writes with its defaults")
        with open(self.generate()) as written, open(COMMITTED) as committed:
            self.assertEqual(written.read(), committed.read())

    def test_two_input_cells_in_both_phases(self):
        print("dense: the block holds at least ten AND2 and ten XOR2, in both phases")
        counts = masters(COMMITTED)
        for master in TWO_INPUT:
            self.assertGreaterEqual(sum(counts[f"{master}_{phase}"] for phase in PHASES), 10, master)
            for phase in PHASES:
                self.assertGreater(counts[f"{master}_{phase}"], 0, f"{master}_{phase}")

    def test_two_input_cells_read_two_gates(self):
        print("dense: past the first level, each two-input cell reads two different gates")
        with open(COMMITTED) as handle:
            text = handle.read()
        lines = [line for line in text.splitlines() if re.match(r"\s+drape_lpal_(and2|xor2)_", line)]
        self.assertTrue(lines)
        for line in lines:
            a = re.search(r"\.A\((\w+?)(_yn|_y)?\)", line).group(1)
            b = re.search(r"\.B\((\w+?)(_yn|_y)?\)", line).group(1)
            if not a.startswith("in"):
                self.assertNotEqual(a, b, line)

    def test_counts_follow_the_options(self):
        print("dense: --and2 3 --xor2 0 writes three AND2 and no XOR2")
        counts = masters(self.generate("--and2", "3", "--xor2", "0"))
        self.assertEqual(sum(counts[f"drape_lpal_and2_{phase}"] for phase in PHASES), 3)
        self.assertEqual(sum(counts[f"drape_lpal_xor2_{phase}"] for phase in PHASES), 0)

    def test_odd_levels_are_refused(self):
        print("dense: an odd number of levels is refused")
        result = subprocess.run([sys.executable, GENERATOR, "--out", os.devnull, "--levels", "5"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("levels must be even", result.stderr)


if __name__ == "__main__":
    unittest.main()
