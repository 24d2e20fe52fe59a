# Chain bench logic model tests

import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))

from chain import DATA_PERIOD, Chain, load, subckt_ports  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases", "bench")
NS = 1e-9

PAL_PORTS = ["A", "A_N", "Y", "Y_N", "PC", "VDD", "VSS"]
LPAL_PORTS = ["A", "A_N", "MODE", "MODE_N", "Y", "Y_N", "PC", "VDD", "VSS"]
PAL_CELLS = {"vpc": ("pal_inv", PAL_PORTS), "vpcb": ("pal_inv", PAL_PORTS)}
LPAL_CELLS = {"vpc": ("lpal_inv", LPAL_PORTS), "vpcb": ("lpal_inv", LPAL_PORTS)}

# Nine bits cover the 50 ns peaks of two 200 ns periods, time zero included
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1]


def step_up(value):
    return float(numpy.nextafter(value, math.inf))


def step_down(value):
    return float(numpy.nextafter(value, -math.inf))


def chain(kind, cells, stages=8):
    built = Chain(kind, cells, stages=stages, periods=2, energy_periods=1)
    built.bits = list(BITS)
    return built


# Look a peak up by its time in nanoseconds
def at_peak(values, nanoseconds):
    matches = [value for at, value in values.items() if math.isclose(at, nanoseconds * NS, abs_tol=1e-15)]
    if len(matches) != 1:
        raise AssertionError(f"{len(matches)} peaks at {nanoseconds} ns")
    return matches[0]


class Timing(unittest.TestCase):
    def test_phases_and_peaks(self):
        print("chain: stage 0 and even stages on VPCB, odd stages on VPC")
        pal = chain("pal", PAL_CELLS)
        self.assertEqual([pal.phase(stage) for stage in range(4)], ["vpcb", "vpc", "vpcb", "vpc"])
        self.assertAlmostEqual(pal.peak(0, 2) / NS, 100.0)
        self.assertAlmostEqual(pal.peak(1, 0) / NS, 25.0)
        self.assertAlmostEqual(pal.peak(1, 3) / NS, 175.0)
        self.assertAlmostEqual(pal.peak(2, 3) / NS, 150.0)

    def test_pal_always_active(self):
        print("chain: a PAL stage is active at every time")
        pal = chain("pal", PAL_CELLS)
        for stage in (1, 5):
            for nanoseconds in (0.0, 99.9, 100.0, 150.0, 199.9):
                self.assertTrue(pal.active(stage, nanoseconds * NS))

    def test_lpal_mode_edges(self):
        print("chain: LPAL stages 1 to 4 run while CLK is low, stages 5 to 8 while CLKB is low")
        lpal = chain("lpal", LPAL_CELLS)
        self.assertEqual([lpal.mode(stage) for stage in range(1, 9)], ["clk"] * 4 + ["clkb"] * 4)
        for nanoseconds, low_half in ((0.0, True), (99.99, True), (100.0, False), (199.99, False),
                                      (200.01, True), (300.0, False)):
            with self.subTest(at=nanoseconds):
                self.assertEqual(lpal.active(4, nanoseconds * NS), low_half)
                self.assertEqual(lpal.active(5, nanoseconds * NS), not low_half)


class Expected(unittest.TestCase):
    def test_pal_delays_and_inverts(self):
        print("chain: PAL stage i carries the input bit delayed and inverted i times")
        pal = chain("pal", PAL_CELLS)
        values = pal.expected()
        for stage in range(1, 9):
            offset = 25.0 if stage % 2 else 0.0
            peaks = sorted(values[stage])
            self.assertEqual([round(at / NS, 6) for at in peaks],
                             [offset + 50.0 * index for index in range(len(peaks))])
            self.assertLessEqual(peaks[-1], pal.stop)
            for at in peaks:
                with self.subTest(stage=stage, at=at / NS):
                    index = round((at / NS - 25.0 * stage) / 50.0)
                    bit = None if index < 0 else BITS[index] ^ (stage % 2)
                    self.assertEqual(values[stage][at], (bit, True))

    def test_pal_first_stages_by_hand(self):
        print("chain: PAL stages 1 and 2 at their first peaks")
        values = chain("pal", PAL_CELLS).expected()
        self.assertEqual(at_peak(values[1], 25.0), (0, True))
        self.assertEqual(at_peak(values[1], 75.0), (1, True))
        self.assertEqual(at_peak(values[2], 0.0), (None, True))
        self.assertEqual(at_peak(values[2], 50.0), (1, True))
        self.assertEqual(at_peak(values[2], 100.0), (0, True))

    def test_lpal_holding_stage_keeps_value(self):
        print("chain: LPAL stage 1 holds the bit of 75 ns through the high half of CLK")
        values = chain("lpal", LPAL_CELLS).expected()
        self.assertEqual(at_peak(values[1], 25.0), (0, True))
        self.assertEqual(at_peak(values[1], 75.0), (1, True))

        # A running stage would give 0 here, from bits 2 and 3
        self.assertEqual(at_peak(values[1], 125.0), (1, False))
        self.assertEqual(at_peak(values[1], 175.0), (1, False))
        self.assertEqual(at_peak(values[1], 225.0), (1 - BITS[4], True))

    def test_lpal_second_half_takes_held_value(self):
        print("chain: LPAL stage 5 reads stage 4 while stage 4 holds")
        values = chain("lpal", LPAL_CELLS).expected()

        # Stage 4 runs up to its peak at 100 ns, then holds
        self.assertEqual(at_peak(values[4], 50.0), (None, True))
        self.assertEqual(at_peak(values[4], 100.0), (BITS[0], True))
        self.assertEqual(at_peak(values[4], 150.0), (BITS[0], False))

        # Stage 5 waits for CLKB and then inverts the held value
        self.assertEqual(at_peak(values[5], 25.0), (None, False))
        self.assertEqual(at_peak(values[5], 125.0), (1 - BITS[0], True))
        self.assertEqual(at_peak(values[5], 175.0), (1 - BITS[0], True))
        self.assertEqual(at_peak(values[5], 225.0), (1 - BITS[0], False))

        # Stage 8 carries bit 0 at 200 ns
        self.assertEqual(at_peak(values[8], 200.0), (BITS[0], True))
        self.assertEqual(at_peak(values[8], 250.0), (BITS[0], False))

    def test_lpal_activity_follows_mode(self):
        print("chain: every LPAL peak is active exactly when its mode line is low")
        lpal = chain("lpal", LPAL_CELLS)
        values = lpal.expected()
        for stage in range(1, 9):
            previous = None
            for at in sorted(values[stage]):
                value, live = values[stage][at]
                with self.subTest(stage=stage, at=at / NS):
                    self.assertEqual(live, lpal.active(stage, at - DATA_PERIOD / 4))
                    if not live:
                        self.assertEqual(value, previous)
                previous = value


class CellLine(unittest.TestCase):
    def test_pal_lines(self):
        print("chain: PAL instance lines for stages 1 and 2")
        pal = chain("pal", PAL_CELLS)
        self.assertEqual(pal.cell_line(1), "X1 s0_y s0_yn s1_y s1_yn vpc vdd 0 pal_inv")
        self.assertEqual(pal.cell_line(2), "X2 s1_y s1_yn s2_y s2_yn vpcb vdd 0 pal_inv")

    def test_lpal_lines(self):
        print("chain: LPAL instance lines for stages 4 and 5")
        lpal = chain("lpal", LPAL_CELLS)
        self.assertEqual(lpal.cell_line(4), "X4 s3_y s3_yn mode1 mode1_n s4_y s4_yn vpcb vdd 0 lpal_inv")
        self.assertEqual(lpal.cell_line(5), "X5 s4_y s4_yn mode2 mode2_n s5_y s5_yn vpc vdd 0 lpal_inv")

    def test_refused_cells(self):
        unknown = ["A", "A_N", "B", "Y", "Y_N", "PC", "VDD", "VSS"]
        for label, kind, cells in (
                ("PAL cell with MODE", "pal", LPAL_CELLS),
                ("LPAL cell without MODE", "lpal", PAL_CELLS),
                ("PAL cell with port B", "pal", {"vpc": ("odd", unknown), "vpcb": ("odd", unknown)})):
            with self.subTest(case=label):
                print(f"chain: {label} must be refused")
                with self.assertRaises(BenchError):
                    chain(kind, cells).cell_line(1)

    def test_refused_chains(self):
        for label, arguments in (("unknown kind", {"kind": "cmos"}),
                                 ("unknown corner", {"corner": "fs"}),
                                 ("one stage", {"stages": 1}),
                                 ("as many periods as measured", {"periods": 8, "energy_periods": 8})):
            with self.subTest(case=label):
                print(f"chain: {label} must be refused")
                settings = {"kind": "pal", "cells": PAL_CELLS}
                settings.update(arguments)
                with self.assertRaises(BenchError):
                    Chain(**settings)


class Data(unittest.TestCase):
    def test_pal_covers_every_transition(self):
        print("data: the PAL chain's input holds each of the four transitions five times in its judged periods")
        counts = Chain("pal", PAL_CELLS).transitions()
        self.assertEqual(counts, {(0, before, after): 5 for before in (0, 1) for after in (0, 1)})
        Chain("pal", PAL_CELLS).check_coverage()

    def test_lpal_covers_every_place_of_the_window(self):
        print("data: the LPAL chain's input holds every transition at both places of its window, "
              "the first evaluation after a standby included")
        counts = Chain("lpal", LPAL_CELLS).transitions()
        for place in (0, 1):
            for before in (0, 1):
                for after in (0, 1):
                    self.assertGreaterEqual(counts.get((place, before, after), 0), 1, (place, before, after))
        self.assertEqual(sum(counts.values()), 10)
        Chain("lpal", LPAL_CELLS).check_coverage()

    def test_missing_transition_is_refused(self):
        for kind, cells, index in (("pal", PAL_CELLS, 6), ("lpal", LPAL_CELLS, 12)):
            print(f"data: a {kind} input with one transition taken out is refused")
            built = Chain(kind, cells)
            built.bits[index:] = [built.bits[index - 1]] * (len(built.bits) - index)
            with self.assertRaisesRegex(BenchError, "misses"):
                built.check_coverage()

    def test_held_input_moves(self):
        print("data: while the LPAL chain's first section holds, its input changes and changes back")
        bits = Chain("lpal", LPAL_CELLS).bits
        for period in range(4):
            held = bits[4 * period + 1]
            self.assertEqual(bits[4 * period + 2:4 * period + 4], [1 - held, held])

    def test_alternating_data(self):
        print("data: the energy study's input alternates each clock period, over 12 periods measuring the last 8")
        built = Chain("lpal", LPAL_CELLS, data="alternating")
        self.assertEqual((built.periods, built.energy_periods), (12, 8))
        self.assertEqual(built.bits[:12], [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0])
        built.check_coverage()
        with self.assertRaises(BenchError):
            Chain("lpal", LPAL_CELLS, data="random")


class Ports(unittest.TestCase):
    netlist = os.path.join(CASES, "cells.spice")

    def test_one_line(self):
        print("subckt_ports: ports on the .subckt line")
        self.assertEqual(subckt_ports(self.netlist, "pal_inv"), PAL_PORTS)

    def test_continuation_and_parameter(self):
        print("subckt_ports: continuation lines joined, parameter dropped, name in any case")
        self.assertEqual(subckt_ports(self.netlist, "lpal_inv"), LPAL_PORTS)

    def test_missing_cell(self):
        print("subckt_ports: a missing cell must be refused")
        with self.assertRaises(BenchError):
            subckt_ports(self.netlist, "pal_buf")

    def test_missing_netlist(self):
        print("subckt_ports: a missing netlist must be refused")
        with self.assertRaises(BenchError):
            subckt_ports(os.path.join(CASES, "absent.spice"), "pal_inv")


class Load(unittest.TestCase):
    def test_scaled(self):
        print("load: 5f, 1p, 0.1n and a bare number")
        self.assertTrue(math.isclose(load("5f"), 5e-15, rel_tol=1e-12))
        self.assertTrue(math.isclose(load("1P"), 1e-12, rel_tol=1e-12))
        self.assertTrue(math.isclose(load(" 0.1n "), 1e-10, rel_tol=1e-12))
        self.assertEqual(load("2e-14"), 2e-14)

    def test_garbled(self):
        for text in ("", "f", "5x", "5ff", "five"):
            with self.subTest(text=text):
                print(f"load: '{text}' must be refused")
                with self.assertRaises(BenchError):
                    load(text)

    def test_not_a_capacitance(self):
        for text in ("-5f", "nanf", "infinity"):
            print(f"load: '{text}' must be refused")
            with self.assertRaises(BenchError):
                load(text)


class Measure(unittest.TestCase):
    vdd = 1.2

    # Build rails that hold each peak's expected level for a half data period either side
    def data(self, pal, wrong=None):
        time = numpy.linspace(0.0, pal.stop, 801)
        expected = pal.expected()
        table = {"time": time}
        for stage in (1, 2):
            offset = DATA_PERIOD / 2 if stage % 2 else 0.0
            true_rail = numpy.zeros_like(time)
            false_rail = numpy.zeros_like(time)
            for row, moment in enumerate(time):
                index = max(0, round((moment - offset) / DATA_PERIOD))
                at = pal.peak(stage, index)
                bit = expected[stage].get(at, (None, True))[0] if at <= pal.stop else None
                if (stage, round(at / NS)) == wrong:
                    bit = 1 - bit
                if bit is not None:
                    true_rail[row], false_rail[row] = (self.vdd, 0.0) if bit else (0.0, self.vdd)
            table[f"v(s{stage}_y)"] = true_rail
            table[f"v(s{stage}_yn)"] = false_rail

        # Hold the supplies at fixed levels, with VDD drawing 1 uA and VPCB returning 0.5 uA
        for source, volts, amps in (("vpc", 0.6, 0.0), ("vpcb", 1.2, 0.5e-6), ("vdd", 1.2, -1e-6)):
            table[f"v({source})"] = numpy.full_like(time, volts)
            table[f"i(v{source})"] = numpy.full_like(time, amps)
        return table

    def chain(self):
        return Chain("pal", PAL_CELLS, stages=2, periods=2, energy_periods=1)

    def test_all_right(self):
        print("measure: two-stage PAL chain, every pair right")
        pal = self.chain()
        result = pal.measure(self.data(pal))
        self.assertEqual(result["errors"], 0)
        self.assertEqual(result["judged"], 9)
        self.assertEqual(result["wrong"], [])
        self.assertEqual((result["held_windows"], result["held"]), (0, {}))

    def test_one_wrong_peak(self):
        print("measure: stage 2 wrong at 300 ns")
        pal = self.chain()
        result = pal.measure(self.data(pal, wrong=(2, 300)))
        self.assertEqual(result["errors"], 1)
        self.assertEqual(result["judged"], 9)
        self.assertEqual(result["wrong"], [(2, 300.0)])
        self.assertEqual(result["levels"]["2"]["highest_low"], self.vdd)
        self.assertEqual(result["levels"]["1"]["highest_low"], 0.0)

    def test_wrong_before_judged_window(self):
        print("measure: stage 2 wrong at 100 ns, before the judged period")
        pal = self.chain()
        self.assertEqual(pal.measure(self.data(pal, wrong=(2, 100)))["errors"], 0)

    def test_energy_per_cycle(self):
        print("measure: energy per cycle over the last period")
        pal = self.chain()
        result = pal.measure(self.data(pal))
        drawn = result["energy_per_cycle_fj"]
        self.assertAlmostEqual(drawn["vdd"], 240.0, places=6)
        self.assertAlmostEqual(drawn["vpcb"], -120.0, places=6)
        self.assertAlmostEqual(drawn["vpc"], 0.0, places=6)
        self.assertAlmostEqual(result["energy_per_cycle_total_fj"], 120.0, places=6)


class Windows(unittest.TestCase):
    def test_windows_by_hand(self):
        print("windows: stages 4 and 8 hold the first input bit, stages 3 and 5 hold recovered rails")
        windows = {(stage, round(start / NS)): (round(stop / NS), lows, highs)
                   for stage, start, stop, lows, highs in chain("lpal", LPAL_CELLS).windows()}
        self.assertEqual(windows[(4, 100)], (200, ["s4_yn"], ["s4_y"]))
        self.assertEqual(windows[(3, 100)], (200, ["s3_y", "s3_yn"], []))
        self.assertEqual(windows[(5, 200)], (300, ["s5_y", "s5_yn"], []))
        self.assertEqual(windows[(8, 200)], (300, ["s8_yn"], ["s8_y"]))

        # Stage 8 holds nothing defined before its first evaluation
        self.assertNotIn((8, 0), windows)

    def test_pal_has_none(self):
        print("windows: a PAL chain never holds")
        self.assertEqual(chain("pal", PAL_CELLS).windows(), [])


class Held(unittest.TestCase):
    vdd = 1.2
    half = 0.6

    def chain(self, periods=2):
        return Chain("lpal", LPAL_CELLS, stages=2, periods=periods, energy_periods=1)

    # Build rails that carry each stage's latest value and hold their windows' levels, then put each
    # excursion (stage, window start in ns, rail kind, level, length in ns) 40 ns into its window
    def data(self, lpal, excursions=()):
        time = numpy.linspace(0.0, lpal.stop, int(round(lpal.stop / (0.5 * NS))) + 1)
        expected = lpal.expected()
        table = {"time": time}
        for stage in (1, 2):
            true_rail = numpy.zeros_like(time)
            false_rail = numpy.zeros_like(time)
            for row, moment in enumerate(time):
                bit = lpal.latest(expected[stage], moment)
                if bit is not None:
                    true_rail[row], false_rail[row] = (self.vdd, 0.0) if bit else (0.0, self.vdd)
            table[f"v(s{stage}_y)"] = true_rail
            table[f"v(s{stage}_yn)"] = false_rail
        for stage, start, stop, lows, highs in lpal.windows():
            inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
            for rails, level in ((lows, 0.0), (highs, self.vdd)):
                for rail in rails:
                    table[f"v({rail})"][inside] = level
            for excursion_stage, nanoseconds, kind, level, length in excursions:
                if excursion_stage == stage and math.isclose(start, nanoseconds * NS):
                    stretch = (time >= start + 40 * NS - 1e-15) & (time <= start + (40 + length) * NS + 1e-15)
                    table[f"v({(lows if kind == 'low' else highs)[0]})"][stretch] = level

        # Hold the supplies and mode lines still
        for source in ("vpc", "vpcb", "vdd", "mode1", "mode2", "mode1_n", "mode2_n"):
            table[f"v({source})"] = numpy.full_like(time, 0.6)
            table[f"i(v{source})"] = numpy.zeros_like(time)
        return table

    def test_all_held(self):
        print("held: two-stage LPAL chain, every held rail on its side")
        lpal = self.chain()
        result = lpal.measure(self.data(lpal))
        self.assertEqual((result["errors"], result["held_lost"], result["held_windows"]), (0, 0, 2))
        self.assertEqual(result["held"]["1"]["lowest_high"], None)
        self.assertEqual(result["held"]["2"]["lowest_high"], self.vdd)

    def test_just_past_limit(self):
        for label, excursion in (("held low at VDD/2", (2, 200, "low", self.half, 8)),
                                 ("held low just above VDD/2", (2, 200, "low", step_up(self.half), 8)),
                                 ("held high just below VDD/2", (2, 200, "high", step_down(self.half), 8)),
                                 ("recovered rail just above VDD/2", (1, 300, "low", step_up(self.half), 8))):
            with self.subTest(case=label):
                print(f"held: {label} for 8 ns must fail the run")
                lpal = self.chain()
                result = lpal.measure(self.data(lpal, [excursion]))
                self.assertEqual((result["errors"], result["wrong_rails"], result["held_lost"]), (1, 0, 1))
                stage, start, length = result["lost"][0]
                self.assertEqual((stage, start), excursion[:2])
                self.assertAlmostEqual(length, 8.0, places=6)

    def test_just_inside(self):
        print("held: held low just below and held high just above VDD/2 pass")
        lpal = self.chain()
        result = lpal.measure(self.data(lpal, [(2, 200, "low", step_down(self.half), 8),
                                               (2, 200, "high", step_up(self.half), 8)]))
        self.assertEqual((result["errors"], result["held_lost"]), (0, 0))
        self.assertEqual(result["held"]["2"]["highest_low"], step_down(self.half))
        self.assertEqual(result["held"]["2"]["lowest_high"], step_up(self.half))

    def test_worst_over_two_windows_in_either_order(self):
        for (first_low, first_high), (second_low, second_high) in (((0.2, 1.0), (0.3, 0.9)),
                                                                   ((0.3, 0.9), (0.2, 1.0))):
            with self.subTest(lows=(first_low, second_low)):
                print(f"held: stage 2 held lows {first_low} and {second_low} V, "
                      f"highs {first_high} and {second_high} V")
                lpal = self.chain(periods=3)
                result = lpal.measure(self.data(lpal, [(2, 200, "low", first_low, 8), (2, 400, "low", second_low, 8),
                                                       (2, 200, "high", first_high, 8),
                                                       (2, 400, "high", second_high, 8)]))
                self.assertEqual(result["held"]["2"]["highest_low"], 0.3)
                self.assertEqual(result["held"]["2"]["lowest_high"], 0.9)
                self.assertEqual(result["held"]["2"]["windows"], 2)

    def test_longest_crossing_in_either_order(self):
        for first, second in ((4, 8), (8, 4)):
            with self.subTest(lengths=(first, second)):
                print(f"held: stage 2 held low past VDD/2 for {first} and then {second} ns")
                lpal = self.chain(periods=3)
                result = lpal.measure(self.data(lpal, [(2, 200, "low", 0.7, first), (2, 400, "low", 0.7, second)]))
                self.assertEqual(result["held"]["2"]["lost"], 2)
                # The crossings between samples add 0.5 ns times 0.1 V / 0.7 V at each end
                self.assertAlmostEqual(result["held"]["2"]["longest_wrong_s"] / NS, 8.0 + 0.1 / 0.7, places=6)

    def test_missing_or_garbled(self):
        lpal = self.chain()
        for label in ("a missing rail probe", "a missing mode line probe", "nan on a held rail",
                      "a held rail cut short"):
            with self.subTest(case=label):
                print(f"held: {label} must be refused")
                data = self.data(lpal)
                if label == "a missing rail probe":
                    del data["v(s2_yn)"]
                elif label == "a missing mode line probe":
                    del data["i(vmode2_n)"]
                elif label == "nan on a held rail":
                    data["v(s1_y)"][int(round(350 * NS / (0.5 * NS)))] = math.nan
                else:
                    data["v(s2_y)"] = data["v(s2_y)"][:-10]
                with self.assertRaises(BenchError):
                    lpal.measure(data)


if __name__ == "__main__":
    unittest.main(verbosity=2)
