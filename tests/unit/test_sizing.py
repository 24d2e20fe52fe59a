# Sizing bench selection and resizing

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
from measure import BenchError  # noqa: E402
import sizing  # noqa: E402
from sizing import resize  # noqa: E402
from sizing_table import choose, entry  # noqa: E402

CELL = """* cell
.subckt cell A A_N Y Y_N PC VDD VSS
XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u l=0.13u
XNY Y A_N PC VSS sg13_lv_nmos w=0.5u l=0.13u
XDY1 Y A DY1 VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


class Choose(unittest.TestCase):
    def test_least_energy_in_both_orders(self):
        print("choose: the cheaper of two passing points, in both orders")
        cheap = {"discharge": 0.3, "pass": 0.3}
        dear = {"discharge": 0.3, "pass": 0.5}
        self.assertEqual(choose([(cheap, 0, 100.0), (dear, 0, 120.0)]), cheap)
        self.assertEqual(choose([(dear, 0, 120.0), (cheap, 0, 100.0)]), cheap)

    def test_failing_point_is_passed_over(self):
        print("choose: a cheaper point with one wrong rail is not chosen")
        good = {"discharge": 0.3}
        self.assertEqual(choose([({"discharge": 0.5}, 1, 50.0), (good, 0, 100.0)]), good)

    def test_undrawable_point_is_passed_over(self):
        print("choose: a discharge just under the contacted width is not chosen")
        good = {"discharge": 0.3}
        self.assertEqual(choose([({"discharge": 0.299}, 0, 50.0), (good, 0, 100.0)]), good)

    def test_nothing_passes(self):
        print("choose: no passing point is an error")
        with self.assertRaises(ValueError):
            choose([({"discharge": 0.3}, 2, 50.0)])
        with self.assertRaises(ValueError):
            choose([])


class Entry(unittest.TestCase):
    RESULT = {"wrong_rails": 0, "judged": 178, "held_lost": 0, "energy_per_cycle_total_fj": 104.2}

    def test_held_windows_shown_only_when_lost(self):
        print("entry: lost standby windows follow the wrong rails, and none are shown when none were lost")
        self.assertEqual(entry(self.RESULT), "0/178, 104")
        self.assertEqual(entry(dict(self.RESULT, held_lost=1)), "0/178 (1 held), 104")

    def test_missing_count_fails(self):
        print("entry: a result without its standby count is refused")
        result = dict(self.RESULT)
        del result["held_lost"]
        with self.assertRaises(KeyError):
            entry(result)


class Resize(unittest.TestCase):
    def test_groups(self):
        print("resize: each group takes its own width")
        text = resize(CELL, {"pass": 0.8, "discharge": 0.15})
        self.assertIn("XNY Y A_N PC VSS sg13_lv_nmos w=0.8u", text)
        self.assertIn("XDY1 Y A DY1 VSS sg13_lv_nmos w=0.15u", text)
        self.assertIn("XPY Y Y_N PC VDD sg13_lv_pmos w=0.5u", text)

    def test_device_without_width(self):
        print("resize: a device of the group without a width is refused")
        with self.assertRaises(BenchError):
            resize(CELL.replace("w=0.5u l=0.13u\nXNY", "l=0.13u\nXNY").replace(
                "XNY Y A_N PC VSS sg13_lv_nmos w=0.5u", "XNY Y A_N PC VSS sg13_lv_nmos"), {"pass": 0.8})


class CiList(unittest.TestCase):
    def test_extracted_cases_leave_the_ci_list(self):
        print("sizing: the CI list leaves out the chains that run on the extracted cells, and keeps one miss each")
        jobs = sizing.LISTS["ci"]()
        cells = [(chain, *case) for chain, _, case in jobs if sizing.CHAINS[chain][3] == "cell"]
        self.assertFalse(set(cells) & set(sizing.EXTRACTED_CHAINS))
        self.assertEqual(len(cells), 2 * len(sizing.HARDEST) - 5)
        self.assertEqual(sorted(chain for chain, _, _ in jobs if sizing.CHAINS[chain][3] == "miss"),
                         ["lpal_pmos_head", "pal_landed"])

    def test_extracted_names(self):
        print("sizing: the extracted chains are named kind_corner_temperature_load for the Makefile")
        self.assertEqual(sizing.extracted_names()[0], "pal_ff_25_5f")
        self.assertEqual(len(sizing.extracted_names()), len(sizing.EXTRACTED_CHAINS))


if __name__ == "__main__":
    unittest.main()
