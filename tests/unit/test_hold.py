# Hold bench reading and deck set-up

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import hold  # noqa: E402

GOOD = "held_high_v = 1.2\nerrors = 0\n"


class Figures(unittest.TestCase):
    def test_counts(self):
        print("figures: 0 and 2 wrong reads are read as printed")
        self.assertEqual(hold.figures(GOOD, 0)["errors"], 0)
        self.assertEqual(hold.figures(GOOD.replace("errors = 0", "errors = 2"), 0)["errors"], 2)

    def test_count_past_two_reads(self):
        print("figures: three errors from two reads is refused")
        with self.assertRaises(hold.HoldError):
            hold.figures(GOOD.replace("errors = 0", "errors = 3"), 0)

    def test_missing_and_garbled(self):
        print("figures: a missing, garbled or failed run is refused")
        with self.assertRaises(hold.HoldError):
            hold.figures("held_high_v = 1.2\n", 0)
        with self.assertRaises(hold.HoldError):
            hold.figures(GOOD.replace("errors = 0", "errors = none"), 0)
        with self.assertRaises(hold.HoldError):
            hold.figures(GOOD, 1)


class Deck(unittest.TestCase):
    def test_header(self):
        print("deck: the deck's own models and cells give way to the run's")
        text = "title\n.lib old.lib mos_tt\n.include cell.spice\nV1 a 0 {vdd}\n.control\nrun\n.endc\n.end\n"
        deck = hold.deck_for(text, "ff", 125).splitlines()
        self.assertEqual(deck[0], "title")
        self.assertNotIn(".lib old.lib mos_tt", deck)
        self.assertNotIn(".include cell.spice", deck)
        self.assertIn(".param vdd=1.32", deck)
        self.assertIn(".temp 125", deck)
        self.assertTrue(any(line.startswith("pre_osdi") for line in deck))

    def test_no_control(self):
        print("deck: a deck without a control block is refused")
        with self.assertRaises(hold.HoldError):
            hold.deck_for("title\nV1 a 0 1\n.end\n", "tt", 25)


if __name__ == "__main__":
    unittest.main()
