# Domino buffer and tie cell benches

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import domino  # noqa: E402
from hold import deck_for  # noqa: E402

GOOD = ("hold_y_pct = 0.05\nhold_x_pct = 94.8\neval_delay_ns = 0.15\nreset_delay_ns = 0.17\n"
        "pulse_y_pct = 99.99\nagain_y_pct = 0.001\n")
CASES = os.path.join(ROOT, "tests", "cases")


# Run a deck with the given cells at the typical corner and return its output
def simulate(deck, cells, folder):
    with open(os.path.join(ROOT, "bench", deck)) as handle:
        text = deck_for(handle.read(), "tt", 25, cells)
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.stdout, done.returncode


class Figures(unittest.TestCase):
    def test_reads_every_figure(self):
        print("figures: the six figures are read as printed")
        found = domino.figures(GOOD, 0)
        self.assertEqual(found["eval_delay_ns"], 0.15)
        self.assertEqual(len(found), 6)

    def test_missing_garbled_failed(self):
        print("figures: a missing, garbled, infinite or failed run is refused")
        for output, status in ((GOOD.replace("pulse_y_pct = 99.99\n", ""), 0),
                               (GOOD.replace("0.15", "fast"), 0),
                               (GOOD.replace("0.15", "nan"), 0),
                               (GOOD, 1)):
            with self.assertRaises(domino.DominoError):
                domino.figures(output, status)


class Limits(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.bounds = domino.limits()

    def write(self, text):
        path = os.path.join(self.folder.name, "config.toml")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_rows_of_the_configuration(self):
        print("limits: every domino figure has a row in signoff/drape.toml")
        self.assertEqual(self.bounds["hold_y_pct"], (None, 10))
        self.assertEqual(self.bounds["pulse_y_pct"], (90, None))

    def test_missing_garbled_limitless(self):
        print("limits: a missing file, garbled TOML, a missing row or a row without a limit is refused")
        rows = "".join(f'[[spec]]\nname = "{name}"\nfigure = "domino.{name}"\nmax = 1\n'
                       for name in domino.FIGURES)
        self.assertEqual(len(domino.limits(self.write(rows))), 6)
        for path in (os.path.join(self.folder.name, "absent.toml"), self.write("[[spec]\n"),
                     self.write(rows.replace('figure = "domino.again_y_pct"', 'figure = "other.again_y_pct"')),
                     self.write(rows.replace("max = 1\n", "", 1))):
            with self.assertRaises(domino.DominoError):
                domino.limits(path)

    def test_just_past_each_limit(self):
        print("failures: each figure at its limit passes and just past it fails")
        good = domino.figures(GOOD, 0)
        self.assertEqual(domino.failures(good, self.bounds), [])
        for name, at, past in (("hold_y_pct", 10, 10.001), ("hold_x_pct", 80, 79.999),
                               ("eval_delay_ns", 1, 1.001), ("reset_delay_ns", 1, 1.001),
                               ("pulse_y_pct", 90, 89.999), ("again_y_pct", 10, 10.001)):
            self.assertEqual(domino.failures(dict(good, **{name: at}), self.bounds), [], name)
            problems = domino.failures(dict(good, **{name: past}), self.bounds)
            self.assertEqual(len(problems), 1, name)
            self.assertTrue(problems[0].startswith(name))

    def test_negative_delay(self):
        print("failures: a negative delay fails its lone maximum")
        problems = domino.failures(dict(domino.figures(GOOD, 0), reset_delay_ns=-0.1), self.bounds)
        self.assertEqual(len(problems), 1)


class Margin(unittest.TestCase):
    def test_bisection_in_both_senses(self):
        print("noise margin: the bisection finds a threshold from below, and 0 when every height fails")
        bounds = domino.limits()
        good = domino.figures(GOOD, 0)
        for threshold in (0.3, 0.9, 0.0):
            def runner(deck, corner, temp, folder, cell, vnoise, threshold=threshold):
                return dict(good, hold_y_pct=50.0 if vnoise > threshold else 0.0)
            margin = domino.noise_margin("deck", "tt", 25, "folder", "cell", 10, bounds, runner)
            self.assertLessEqual(margin, threshold)
            self.assertGreater(margin, threshold - 1.2 / 2 ** 10 - 1e-12)


class Keeper(unittest.TestCase):
    def test_keeper_swapped_in(self):
        print("keeper: the study's keeper takes the place of the cell's own, and a cell without one is refused")
        with tempfile.TemporaryDirectory() as folder:
            with open(domino.schematic_with("two 0.3/0.13 in series", folder)) as handle:
                text = handle.read()
            self.assertIn("XPK1 X Y K VDD", text)
            self.assertNotIn("XPK X Y VDD", text)
            source = os.path.join(folder, "no_keeper.spice")
            with open(source, "w") as handle:
                handle.write(".subckt drape_domino_buf A CLK Y VDD VSS\n.ends\n")
            with self.assertRaises(domino.DominoError):
                domino.schematic_with("0.3/0.13", folder, source)


class Measurement(unittest.TestCase):
    def test_domino_deck_against_hand_calculation(self):
        print("domino deck: a behavioural cell gives the hand-calculated delays and levels")
        with tempfile.TemporaryDirectory() as folder:
            output, status = simulate("domino.sp", [os.path.join(CASES, "domino", "drape_domino_buf.spice")], folder)
        found = domino.figures(output, status)
        rise = math.log(10) * 20e3 * 10e-15 * 1e9
        expected = {"hold_y_pct": 100 * 0.2 * 0.5 / 1.2, "hold_x_pct": 100 * (1.2 - 0.25) / 1.2,
                    "eval_delay_ns": rise, "reset_delay_ns": 2 * rise, "pulse_y_pct": 100.0}
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=0.03 * value, msg=name)
        self.assertLess(abs(found["again_y_pct"]), 0.01)

    def test_tie_deck_against_hand_calculation(self):
        print("tie deck: behavioural cells at 97 % and 2 % of VDD read as such, each cell under its row")
        cells = [os.path.join(CASES, "ties", f"drape_{name}.spice") for name in ("tiehi", "tielo")]
        with tempfile.TemporaryDirectory() as folder:
            output, status = simulate("ties.sp", cells, folder)
        self.assertEqual(status, 0)
        highs = [float(value) for value in re.findall(r"^high_pct = (\S+)$", output, re.MULTILINE)]
        lows = [float(value) for value in re.findall(r"^low_pct = (\S+)$", output, re.MULTILINE)]
        self.assertEqual(len(highs), 2)
        self.assertEqual(len(lows), 2)
        for value in highs:
            self.assertAlmostEqual(value, 97.0, places=3)
        for value in lows:
            self.assertAlmostEqual(value, 2.0, places=3)


if __name__ == "__main__":
    unittest.main()
