# Drawing budget

import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tools", "budget.py")


class Budget(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    # Write a report of a drawn cell with the given fields, or the given text
    def report(self, name, content):
        if isinstance(content, dict):
            content = dict({"result": "drawn", "sites": 1, "width_um": 0.48, "seconds": 1.0, "stages": [],
                            "metal2_shapes": 0, "metal2_strips": 0}, **content)
        path = os.path.join(self.folder.name, f"{name}.json")
        with open(path, "w") as handle:
            handle.write(content if isinstance(content, str) else json.dumps(content))
        return path

    def run_budget(self, *paths, limit="250"):
        return subprocess.run([sys.executable, SCRIPT, "--limit", limit, *paths], capture_output=True, text=True)

    def test_under_and_just_past(self):
        print("budget: 249.9 units pass under 250, and 250.0 and 250.1 fail")
        for second, status in ((99.9, 0), (100.0, 1), (100.1, 1)):
            result = self.run_budget(self.report("a", {"cell": "a", "units": 150.0}),
                                     self.report("b", {"cell": "b", "units": second}))
            self.assertEqual(result.returncode, status, result.stdout)
            self.assertIn(f"2 cells take {150.0 + second:.1f} units", result.stdout)

    def test_costliest_first_in_either_order(self):
        print("budget: the cells are listed costliest first, whichever report comes first")
        for order in ((("a", 3.0), ("b", 7.0)), (("a", 7.0), ("b", 3.0))):
            paths = [self.report(name, {"cell": name, "units": units}) for name, units in order]
            lines = self.run_budget(*paths).stdout.splitlines()
            self.assertIn("7.0 units", lines[0])
            self.assertIn("3.0 units", lines[1])

    def test_refusals(self):
        print("budget: a missing, garbled, countless or doubled report fails, and so does no report")
        cases = [os.path.join(self.folder.name, "absent.json"), self.report("garbled", "{units"),
                 self.report("list", [1]), self.report("none", {"cell": "x"}),
                 self.report("text", {"cell": "x", "units": "12"}), self.report("negative", {"cell": "x", "units": -1}),
                 self.report("nan", {"cell": "x", "units": float("nan")}),
                 self.report("failed", {"cell": "x", "units": 1.0, "result": "failed"})]
        for path in cases:
            result = self.run_budget(path)
            self.assertEqual(result.returncode, 1, path)
            self.assertIn("budget: FAIL", result.stdout)
        twice = self.report("twice", {"cell": "x", "units": 1.0})
        self.assertEqual(self.run_budget(twice, twice).returncode, 1)
        self.assertEqual(self.run_budget().returncode, 1)
        self.assertEqual(self.run_budget(twice, limit="0").returncode, 1)


if __name__ == "__main__":
    unittest.main()
