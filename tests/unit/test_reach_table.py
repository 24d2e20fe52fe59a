# Reach set table

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "reach_table")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, CASES)

import probe_gds  # noqa: E402
import reach_table  # noqa: E402

PROBE_ROW = ["reach_probe", "4", "9", "8", "5", "2", "21.5", "40.2", "drawn, Metal2 stage", "pass", "pass"]
STUCK_ROW = ["reach_stuck", "2", "-", "-", "-", "-", "19.2", "61.5", "failed in route (route.find.metal2 UNKNOWN)",
             "-", "-"]


class ReachTable(unittest.TestCase):
    # Copy the runs and write the probe layout, which the repository does not hold as GDS
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = os.path.join(self.folder.name, "runs")
        shutil.copytree(os.path.join(CASES, "runs"), self.runs)
        probe_gds.write(os.path.join(self.runs, "reach_probe", "reach_probe.gds"))

    def tearDown(self):
        self.folder.cleanup()

    def run_table(self, names, signoff="report.json"):
        arguments = ["--netlists", os.path.join(CASES, "netlists"), "--runs", self.runs,
                     "--signoff", os.path.join(CASES, "signoff", signoff),
                     "--layers", os.path.join(CASES, "layers_def.drc"), "--tap", "drape_tap"] + names
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = reach_table.main(arguments)
        return code, output.getvalue(), errors.getvalue()

    def probe_row(self, signoff="report.json"):
        signoff = reach_table.read_json(os.path.join(CASES, "signoff", signoff), "signoff report")
        return reach_table.row("reach_probe", os.path.join(CASES, "netlists"), self.runs, signoff, (10, 0))

    def row_of(self, output, name):
        return next(line.split("  ") for line in output.splitlines() if line.startswith(name + " "))

    def test_hand_made_report_gives_the_exact_row(self):
        print("reach table: hand-made drawn report, two Metal2 strips of five shapes")
        line, message = self.probe_row()
        self.assertEqual(line, PROBE_ROW)
        self.assertIsNone(message)

    def test_failed_drape_run_is_a_failed_row(self):
        print("reach table: drape failed in route, beside a drawn cell")
        code, output, errors = self.run_table(["reach_probe", "reach_stuck"])
        self.assertEqual(code, 0, errors)
        line, message = reach_table.row("reach_stuck", os.path.join(CASES, "netlists"), self.runs, None, (10, 0))
        self.assertEqual(line, STUCK_ROW)
        self.assertIn("route.find.metal2 ended UNKNOWN within 10 sites", message)
        self.assertIn("total: 2 netlists, 1 drawn, 1 passed drc and lvs", output)
        self.assertIn("tap drape_tap: drc pass, lvs pass", output)

    def test_missing_report_fails(self):
        print("reach table: drape left no report")
        code, output, errors = self.run_table(["reach_lost"])
        self.assertEqual(code, 1)
        self.assertIn("reach_lost.json: cannot read", errors)
        self.assertNotIn("pass", " ".join(self.row_of(output, "reach_lost")))
        self.assertIn("0 drawn", output)

    def test_garbled_report_fails(self):
        print("reach table: a report cut off halfway")
        code, output, errors = self.run_table(["reach_cut"])
        self.assertEqual(code, 1)
        self.assertIn("not JSON", errors)
        self.assertNotIn("drawn", " ".join(self.row_of(output, "reach_cut")))

    def test_missing_signoff_section_fails(self):
        print("reach table: signoff report without its lvs section")
        with self.assertRaisesRegex(reach_table.ReachError, "no lvs section"):
            self.probe_row("no_lvs.json")
        code, output, errors = self.run_table(["reach_probe"], signoff="no_lvs.json")
        self.assertEqual(code, 1)
        self.assertEqual(self.row_of(output, "reach_probe")[-1].strip(), "error")

    def test_missing_signoff_report_fails(self):
        print("reach table: no signoff report for a drawn cell")
        code, output, errors = self.run_table(["reach_probe"], signoff="absent.json")
        self.assertEqual(code, 1)
        self.assertIn("absent.json: cannot read", errors)
        self.assertNotIn("pass", " ".join(self.row_of(output, "reach_probe")))

    def test_drc_failure_is_shown(self):
        print("reach table: a latch-up rule fails in drc")
        line, message = self.probe_row("drc_fail.json")
        self.assertEqual(line[9:], ["fail", "pass"])

    def test_drawn_report_with_failed_exit_fails(self):
        print("reach table: drawn report beside a non-zero exit status")
        with open(os.path.join(self.runs, "reach_probe", "drape.exit"), "w") as handle:
            handle.write("1\n")
        with self.assertRaisesRegex(reach_table.ReachError, "drape exited 1"):
            self.probe_row()

    def test_cut_layout_fails(self):
        print("reach table: a layout cut off halfway")
        path = os.path.join(self.runs, "reach_probe", "reach_probe.gds")
        with open(path, "r+b") as handle:
            handle.truncate(100)
        with self.assertRaises(reach_table.ReachError):
            self.probe_row()

    def test_layer_definitions_without_metal2_fail(self):
        print("reach table: layer definitions without metal2_drw")
        layers = os.path.join(self.folder.name, "layers_def.drc")
        with open(layers, "w") as handle:
            handle.write("metal1_drw = get_polygons(8, 0)\n")
        with self.assertRaisesRegex(reach_table.ReachError, "no metal2_drw"):
            reach_table.metal2_layer(layers)


if __name__ == "__main__":
    unittest.main()
