# Domino buffer model bench

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import domino_model  # noqa: E402

EDGES = ("edge_clk_rise_1 = 1.0005E-07\nedge_clk_fall_1 = 2.0005E-07\nedge_clk_rise_2 = 3.0005E-07\n"
         "edge_a_pulse_rise_1 = 1.225E-07\nedge_a_pulse_fall_1 = 1.475E-07\n")
HELD = {50: 0.0, 130: 100.0, 150: 99.99, 170: 100.0, 190: 100.0, 205: 0.0, 250: 0.0, 310: 0.0, 350: 0.0,
        390: 0.0}
GOOD = EDGES + "".join(f"sample_{time} = {value}\n" for time, value in HELD.items())
CASE_CELL = os.path.join(ROOT, "tests", "cases", "domino", "drape_domino_buf.spice")
PATCH = os.path.join(ROOT, "tests", "faults", "stateless_domino_model.patch")


class CellFigures(unittest.TestCase):
    def test_reads_edges_and_samples(self):
        print("cell figures: edges in ns and every sample are read as printed")
        edges, samples = domino_model.cell_figures(GOOD, 0)
        self.assertAlmostEqual(edges[("a_pulse", "rise", 1)], 122.5)
        self.assertAlmostEqual(edges[("clk", "rise", 2)], 300.05)
        self.assertEqual(samples, HELD)

    def test_missing_garbled_failed(self):
        print("cell figures: a missing sample or edge, a garbled or NaN value and a failed run are refused")
        for output, status in ((GOOD.replace("sample_170 = 100.0\n", ""), 0),
                               (GOOD.replace("edge_clk_rise_2 = 3.0005E-07\n", ""), 0),
                               (GOOD.replace("sample_190 = 100.0", "sample_190 = high"), 0),
                               (GOOD.replace("sample_190 = 100.0", "sample_190 = nan"), 0),
                               (GOOD, 1)):
            with self.assertRaises(domino_model.ModelError):
                domino_model.cell_figures(output, status)

    def test_edges_out_of_order(self):
        print("cell figures: A falling before it rises, or CLK rising again before it fell, is refused")
        for output in (GOOD.replace("1.475E-07", "1.2E-07"), GOOD.replace("3.0005E-07", "1.5E-07")):
            with self.assertRaises(domino_model.ModelError):
                domino_model.cell_figures(output, 0)


class Levels(unittest.TestCase):
    def test_just_past_each_level(self):
        print("level: 90 % reads 1 and 10 % reads 0, and just inside either is undecided")
        self.assertEqual(domino_model.level(90.0), 1)
        self.assertIsNone(domino_model.level(89.999))
        self.assertEqual(domino_model.level(10.0), 0)
        self.assertIsNone(domino_model.level(10.001))


class ModelFigures(unittest.TestCase):
    def test_reads_and_refuses(self):
        print("model figures: x is read, a missing or garbled sample and a failed run are refused")
        output = "".join(f"sample {time} 0\n" for time in domino_model.SAMPLES_NS)
        self.assertEqual(domino_model.model_figures(output.replace("sample 170 0", "sample 170 x"), 0)[170], "x")
        for text, status in ((output.replace("sample 190 0\n", ""), 0), (output.replace("sample 190 0", "sample 190 2"), 0),
                             (output, 1)):
            with self.assertRaises(domino_model.ModelError):
                domino_model.model_figures(text, status)


class Differences(unittest.TestCase):
    def test_both_senses_and_undecided(self):
        print("differences: a 1 against a 0 in both orders, an undecided cell and an x from the model are counted")
        model = {time: "1" if 100 < time < 200 else "0" for time in domino_model.SAMPLES_NS}
        self.assertEqual(domino_model.differences(HELD, model), [])
        found = domino_model.differences({**HELD, 170: 0.0, 250: 100.0, 310: 50.0}, {**model, 350: "x"})
        self.assertEqual([time for time, _, _ in found], [170, 250, 310, 350])


class Simulation(unittest.TestCase):
    def test_deck_on_a_behavioural_cell(self):
        print("cell run: a behavioural cell gives the hand-calculated edges and levels of the adiabatic case")
        with tempfile.TemporaryDirectory() as folder:
            edges, samples = domino_model.run_cell(domino_model.DECK, CASE_CELL, "tt", 25, folder)

        # The bump 0.5 * (1 - cos(2 pi 20 MHz (t - 110 ns))) crosses half swing 12.5 ns and 37.5 ns after 110 ns
        self.assertAlmostEqual(edges[("a_pulse", "rise", 1)], 122.5, delta=0.01)
        self.assertAlmostEqual(edges[("a_pulse", "fall", 1)], 147.5, delta=0.01)
        self.assertAlmostEqual(edges[("clk", "fall", 1)], 200.05, delta=0.01)

        # The cell catches A and holds Y at VDD until CLK falls, then Y decays with 0.4 ns for 4.95 ns
        for time, value in HELD.items():
            self.assertAlmostEqual(samples[time], value, delta=0.05, msg=f"{time} ns")

    def test_model_in_icarus(self):
        print("model run: the shipped model holds Y from A until CLK falls, with the cell's edges")
        edges, _ = domino_model.cell_figures(GOOD, 0)
        with tempfile.TemporaryDirectory() as folder:
            model = domino_model.run_model(domino_model.MODEL, edges, folder)
        self.assertEqual(domino_model.differences(HELD, model), [])

    def test_stateless_model_in_icarus(self):
        print("model run: the stateless model of the planted fault differs at 150, 170 and 190 ns")
        edges, _ = domino_model.cell_figures(GOOD, 0)
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "verilog"))
            copy = os.path.join(folder, "verilog", "drape_domino_buf.v")
            shutil.copy(domino_model.MODEL, copy)
            os.makedirs(os.path.join(folder, "cells"))
            shutil.copy(os.path.join(ROOT, "cells", "drape_domino_buf.v"), os.path.join(folder, "cells"))
            with open(PATCH) as handle:
                done = subprocess.run(["patch", "-p1", "-s", "-d", folder], stdin=handle, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            model = domino_model.run_model(copy, edges, os.path.join(folder, "run"))
        self.assertEqual([time for time, _, _ in domino_model.differences(HELD, model)], [150, 170, 190])

    def test_model_that_does_not_compile(self):
        print("model run: a model that iverilog refuses fails")
        edges, _ = domino_model.cell_figures(GOOD, 0)
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "broken.v")
            with open(broken, "w") as handle:
                handle.write("module drape_domino_buf (A, CLK, Y);\n  assign Y = ;\nendmodule\n")
            with self.assertRaises(domino_model.ModelError):
                domino_model.run_model(broken, edges, folder)

    def test_missing_netlist(self):
        print("bench: a missing netlist fails the bench")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "domino_model.py"),
                                   "--netlist", os.path.join(folder, "absent.spice"), "--run", folder],
                                  capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("missing", done.stdout)


if __name__ == "__main__":
    unittest.main()
