# Characteriser: measurements, tables, plan and Liberty figures

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "char"))
import characterise  # noqa: E402
import liberty  # noqa: E402
import waveform  # noqa: E402
import specify  # noqa: E402

TYPICAL = os.path.join(ROOT, "lib", "drape_typ_1p20V_25C.lib")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


# A straight ramp from low to high between two times, on a 1 ps grid
def ramp(start, stop, low, high, end=2e-9):
    time_axis = np.arange(0, end, 1e-12)
    values = np.interp(time_axis, [start, stop], [low, high])
    return time_axis, values


def typical_cell(name):
    with open(TYPICAL) as handle:
        library = specify.parse(handle.read())
    for cell in specify.children(library, "cell"):
        if cell["arguments"][0] == name:
            return cell
    raise AssertionError(f"{name} is not in {TYPICAL}")


class Crossings(unittest.TestCase):
    def test_both_directions(self):
        print("crossing: a rising and a falling ramp cross half swing where the hand calculation says")
        time_axis, rising = ramp(0.2e-9, 1.2e-9, 0.0, 1.2)
        self.assertAlmostEqual(waveform.crossing(time_axis, rising, 0.6, True), 0.7e-9, delta=1e-15)
        time_axis, falling = ramp(0.2e-9, 1.2e-9, 1.2, 0.0)
        self.assertAlmostEqual(waveform.crossing(time_axis, falling, 0.3, False), 0.95e-9, delta=1e-15)

    def test_wrong_direction_and_start(self):
        print("crossing: a rising wave has no falling crossing, and none before the start is taken")
        time_axis, rising = ramp(0.2e-9, 1.2e-9, 0.0, 1.2)
        with self.assertRaises(waveform.MeasureError):
            waveform.crossing(time_axis, rising, 0.6, False)
        with self.assertRaises(waveform.MeasureError):
            waveform.crossing(time_axis, rising, 0.6, True, start=0.8e-9)

    def test_edge(self):
        print("edge: delay at half swing and 20 to 80 % transition of an inverting stage")
        time_axis, source = ramp(0.1e-9, 0.2e-9, 0.0, 1.2)
        _, output = ramp(0.3e-9, 0.9e-9, 1.2, 0.0)
        delay, slew = waveform.edge(time_axis, source, output, 1.2, True, False)
        self.assertAlmostEqual(delay, 0.6e-9 - 0.15e-9, delta=1e-15)
        self.assertAlmostEqual(slew, 0.6 * 0.6e-9, delta=1e-15)

    def test_charge(self):
        print("charge: 1 uA over 1 ns is 1 fC off the time grid too, and an empty or outside window fails")
        time_axis = np.linspace(0, 2e-9, 201)
        current = np.full_like(time_axis, 1e-6)
        self.assertAlmostEqual(waveform.charge(time_axis, current, 0.5e-9, 1.5e-9), 1e-15, delta=1e-20)
        self.assertAlmostEqual(waveform.charge(time_axis, current, 0.503e-9, 1.503e-9), 1e-15, delta=1e-20)
        with self.assertRaises(waveform.MeasureError):
            waveform.charge(time_axis, current, 1.5e-9, 0.5e-9)
        with self.assertRaises(waveform.MeasureError):
            waveform.charge(time_axis, current, 1.5e-9, 2.5e-9)


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "wave.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_good(self):
        print("waveforms: two vectors of wrdata are read by name")
        time_axis, waves = waveform.read_waveforms(self.write("0 0 0 1\n1e-9 1 1e-9 0\n"), ["a", "b"])
        self.assertEqual(list(waves["b"]), [1.0, 0.0])

    def test_missing_and_garbled(self):
        print("waveforms: a missing file, garbled text, too few columns, a NaN or a time going back fails")
        cases = [os.path.join(self.folder.name, "absent.txt"), self.write("0 0 0 x\n1 1 1 1\n"),
                 self.write("0 0\n1 1\n"), self.write("0 0 0 nan\n1e-9 1 1e-9 0\n"),
                 self.write("1e-9 0 1e-9 1\n0 1 0 0\n")]
        for path in cases:
            with self.assertRaises(waveform.MeasureError):
                waveform.read_waveforms(path, ["a", "b"])


class SideStates(unittest.TestCase):
    def tables(self, delay):
        return {"rise_delay": [[delay, 1.0]], "rise_slew": [[delay * 2, 2.0]], "rise_energy": [[delay * 3, 3.0]]}

    def test_slowest_in_both_orders(self):
        print("side states: the slower state's delay, slew and energy are kept, whichever comes first")
        for order in ((0.1, 0.3), (0.3, 0.1)):
            merged = characterise.slowest_side([self.tables(order[0]), self.tables(order[1])])
            self.assertEqual(merged["rise_delay"][0][0], 0.3)
            self.assertAlmostEqual(merged["rise_slew"][0][0], 0.6)
            self.assertAlmostEqual(merged["rise_energy"][0][0], 0.9)

    def test_disagreeing_and_empty(self):
        print("side states: none, or states that disagree on an edge, fail")
        with self.assertRaises(characterise.CharError):
            characterise.slowest_side([])
        fall_only = {"fall_delay": [[0.1]], "fall_slew": [[0.1]], "fall_energy": [[0.1]]}
        with self.assertRaises(characterise.CharError):
            characterise.slowest_side([self.tables(0.1), fall_only])


class Tables(unittest.TestCase):
    def test_index_just_past_its_range(self):
        print("tables: a table with one entry more or less than its index fails")
        rows = [[0.1, 0.2], [0.3, 0.4]]
        self.assertTrue(liberty.table("cell_rise", "t", rows, (1, 2), (1, 2), 0))
        for bad in ([[0.1, 0.2, 0.5], [0.3, 0.4, 0.6]], [[0.1, 0.2]], [[0.1, 0.2], [0.3]]):
            with self.assertRaises(ValueError):
                liberty.table("cell_rise", "t", bad, (1, 2), (1, 2), 0)


class Specs(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "cells.toml")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_library_list_reads(self):
        print("specs: the library's list reads, every arc driving every input")
        self.assertIn("drape_inv_1", characterise.cell_specs())

    def test_refusals(self):
        print("specs: an undriven input, an unknown table, a clock table on data, a cell outside the library "
              "or a missing key fails")
        good = ('[drape_buf_1]\ninputs = ["A"]\noutputs = {Y = "A"}\n'
                'arcs = [{from = "A", to = "Y", sense = "positive_unate", side = {}, edges = "both"}]\n')
        bad = [good.replace('inputs = ["A"]', 'inputs = ["A", "B"]'),
               good.replace('edges = "both"', 'edges = "both", table = "slow"'),
               good.replace('edges = "both"', 'edges = "both", table = "clock"'),
               good.replace("[drape_buf_1]", "[drape_nosuch_1]"),
               good.replace('outputs = {Y = "A"}\n', ""),
               good.replace('sense = "positive_unate", ', "")]
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("drape_buf_1", characterise.cell_specs(self.write(folder, good)))
            for text in bad:
                with self.assertRaises(characterise.CharError):
                    characterise.cell_specs(self.write(folder, text))


class Plan(unittest.TestCase):
    def spec(self, arcs, inputs=("A",)):
        arc = {"from": "A", "to": "Y", "side": {}, "edges": "both"}
        return {"inputs": list(inputs), "outputs": {"Y": "A"}, "arcs": [dict(arc) for _ in range(arcs)]}

    def test_count(self):
        print("plan: 25 points an arc and one a leakage state, at every corner")
        self.assertEqual(characterise.plan_points({"x": self.spec(2)}, 3), 3 * (2 * 25 + 2))

    def test_budget_just_past(self):
        print("plan: the library's plan stays under 5,000 points, and 5,001 would be refused")
        specs = characterise.cell_specs()
        planned = characterise.plan_points(specs, len(characterise.corners()))
        self.assertLessEqual(planned, characterise.POINT_LIMIT)
        self.assertTrue(characterise.within_budget(5000))
        self.assertFalse(characterise.within_budget(5001))
        result = subprocess.run([sys.executable, os.path.join(ROOT, "char", "characterise.py"), "--plan"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn(f"{planned} points planned", result.stdout)


class Figures(unittest.TestCase):
    def test_capacitance_against_hand_calculation(self):
        print("capacitance: drape_inv_1 A against its gate oxide and extracted wiring")
        pin = [pin for pin in specify.children(typical_cell("drape_inv_1"), "pin") if pin["arguments"][0] == "A"][0]
        measured = float(pin["attributes"]["capacitance"]) * 1e-12

        # Full gate oxide over W by L from the models' oxide thicknesses, and the wiring of net A, the
        # part to Y counted twice because Y swings the other way
        epsilon = 8.854e-12 * 3.9
        gates = epsilon / 2.2404e-9 * 0.74e-6 * 0.13e-6 + epsilon / 1.9704e-9 * 0.96e-6 * 0.13e-6
        netlist = os.path.join(EXTRACTED, "drape_inv_1.spice")
        self.assertTrue(os.path.isfile(netlist), f"missing {netlist}: run make lib first")
        wiring = 0.0
        with open(netlist) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0].startswith("Cw") and "A" in fields[1:3]:
                    wiring += float(fields[3]) * (2 if "Y" in fields[1:3] else 1)
        hand = gates + wiring
        print(f"  Liberty {measured * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
        self.assertGreater(measured, 0.6 * hand)
        self.assertLess(measured, 1.4 * hand)

    def second_simulation(self, deck):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "second.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        match = re.search(r"^delay\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        self.assertTrue(match, done.stdout[-2000:])
        return float(match.group(1)) * 1e9

    def deck(self, sources, load_pf, trigger, target):
        netlist = os.path.join(EXTRACTED, "drape_pal_inv_vpc.spice")
        self.assertTrue(os.path.isfile(netlist), f"missing {netlist}: run make lib first")
        return "\n".join([
            "second simulation of a PAL inverter arc",
            f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            ".temp 25", f".include {netlist}", "Vvdd vdd 0 1.2", *sources,
            "Xdut a a_n y y_n vpc vdd 0 drape_pal_inv_vpc", f"Cy y 0 {load_pf}p", ".tran 5p 40n 0 5p",
            f".meas tran delay trig {trigger} val=0.6 rise=1 targ v(y) val=0.6 rise=1",
            ".control", f"pre_osdi {KIT}/libs.tech/ngspice/osdi/psp103.osdi", "run", ".endc", ".end"])

    def entry(self, related, kind, row, column):
        cell = typical_cell("drape_pal_inv_vpc")
        for pin in specify.children(cell, "pin"):
            for timing in specify.children(pin, "timing"):
                if pin["arguments"][0] == "Y" and timing["attributes"]["related_pin"] == related:
                    table = specify.children(timing, kind)[0]
                    values = table["attributes"]["values"][0]
                    return float(values[row].split(",")[column])
        raise AssertionError(f"no {related} to Y arc")

    def test_clock_arc_against_second_simulation(self):
        print("clock arc: VPC to Y rising at 20 fF against a .meas of its own deck")
        ramp_ns = 10.24 / 0.6
        sources = [f"Vvpc vpc 0 PWL(0 0 1n 0 {1 + ramp_ns}n 1.2)", "Va a 0 0", "Va_n a_n 0 1.2"]
        second = self.second_simulation(self.deck(sources, 0.02, "v(vpc)", "v(y)"))
        table = self.entry("VPC", "cell_rise", 0, 2)
        print(f"  Liberty {table:.4f} ns, second simulation {second:.4f} ns")
        self.assertAlmostEqual(table, second, delta=max(0.05 * second, 0.002))

    def test_data_arc_against_second_simulation(self):
        print("data arc: A_N to Y rising with VPC high, which signoff does not simulate, against a .meas")
        ramp_ns = 2.0 / 0.6
        sources = ["Vvpc vpc 0 PWL(0 0 0.2n 0 0.22n 1.2)",
                   f"Va_n a_n 0 PWL(0 0 1n 0 {1 + ramp_ns}n 1.2)", f"Va a 0 PWL(0 1.2 1n 1.2 {1 + ramp_ns}n 0)"]
        second = self.second_simulation(self.deck(sources, 0.01, "v(a_n)", "v(y)"))
        table = self.entry("A_N", "cell_rise", 1, 1)
        print(f"  Liberty {table:.4f} ns, second simulation {second:.4f} ns")
        self.assertAlmostEqual(table, second, delta=max(0.05 * second, 0.002))


if __name__ == "__main__":
    unittest.main()
