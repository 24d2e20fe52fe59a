"""Drawing benchmark table tests."""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))

import drawing_table  # noqa: E402


def stage(attempt, name, status, units, **extra):
    entry = {"attempt": attempt, "stage": name, "status": status, "deterministic_time": units}
    entry.update(extra)
    return entry


def report(stages, **extra):
    base = {"cell": "probe", "result": "drawn", "sites": 7, "width_um": 3.36, "seconds": 12.5,
            "metal2_shapes": 0, "metal2_strips": 0, "stages": stages}
    base.update(extra)
    return base


class DrawingTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, content):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(content if isinstance(content, str) else json.dumps(content))
        return path

    def test_row_of_the_chosen_attempt(self):
        print("table: two attempts, the second chosen")
        stages = [stage(1, "place", "OPTIMAL", 0.5), stage(1, "route.negotiate", "UNROUTED", 0.0),
                  stage(2, "place", "OPTIMAL", 0.25), stage(2, "route.negotiate", "ROUTED", 0.0),
                  stage(2, "route.find", "OPTIMAL", 1.25),
                  stage(2, "route", "FEASIBLE", 10.0, sites_bound=6)]
        line = drawing_table.row(report(stages))
        self.assertEqual(line[3], "6")
        self.assertEqual(line[6], "2 of 2")
        self.assertEqual(line[7], "OPTIMAL ROUTED OPTIMAL FEASIBLE")
        self.assertEqual(line[8], "12.0")

    def test_row_of_a_metal2_stage(self):
        print("table: Metal1 stages undecided, then the Metal2 stage")
        stages = [stage(1, "place", "OPTIMAL", 3.0), stage(1, "route.negotiate", "UNROUTED", 0.0),
                  stage(1, "route.find", "UNKNOWN", 8.0), stage(1, "route.negotiate.metal2", "ROUTED", 0.0),
                  stage(1, "route.find.metal2", "OPTIMAL", 0.5), stage(1, "route.metal2", "FEASIBLE", 8.0)]
        line = drawing_table.row(report(stages, metal2_shapes=12, metal2_strips=3))
        self.assertEqual(line[4], "12")
        self.assertEqual(line[5], "3")
        self.assertEqual(line[6], "1 of 1")
        self.assertEqual(line[7], "OPTIMAL UNROUTED UNKNOWN - | Metal2 ROUTED OPTIMAL FEASIBLE")
        self.assertEqual(line[8], "19.5")

    def test_attempt_count_in_either_order(self):
        for order in ([1, 3, 2], [3, 1, 2]):
            print(f"table: attempts in the order {order}")
            stages = [stage(attempt, "place", "OPTIMAL", 0.0) for attempt in order]
            stages.append(stage(2, "route", "OPTIMAL", 1.0, sites_bound=7))
            self.assertEqual(drawing_table.row(report(stages))[6], "2 of 3")

    def test_total(self):
        print("table: total over two cells")
        first = report([stage(1, "route", "OPTIMAL", 2.0, sites_bound=3)], seconds=1.0)
        second = report([stage(1, "route", "OPTIMAL", 3.5, sites_bound=3)], seconds=2.5)
        self.assertIn("total: 5.5 units, 3.5 s of drawing, 2 cells", drawing_table.table([first, second]))

    def test_missing_report_fails(self):
        print("table: a report that is not there")
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(os.path.join(self.folder.name, "absent.json"))
        self.assertEqual(drawing_table.main([os.path.join(self.folder.name, "absent.json")]), 1)

    def test_garbled_report_fails(self):
        print("table: a report cut off halfway")
        path = self.write("cut.json", json.dumps(report([]))[:40])
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(path)

    def test_report_that_is_no_object_fails(self):
        print("table: a JSON list in place of a report")
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(self.write("list.json", [report([])]))

    def test_report_without_stages_fails(self):
        print("table: a report with no stages")
        content = report([])
        del content["stages"]
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(self.write("bare.json", content))

    def test_report_without_strip_count_fails(self):
        print("table: a report with no Metal2 strip count")
        content = report([])
        del content["metal2_strips"]
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(self.write("no_strips.json", content))

    def test_failed_cell_fails(self):
        print("table: a report of a cell that was not drawn")
        with self.assertRaises(drawing_table.ReportError):
            drawing_table.load(self.write("failed.json", report([], result="failed")))


if __name__ == "__main__":
    unittest.main()
