# Chain bench measurement tests

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))

from measure import BenchError, energy, held_window, judge, judge_held, pair_wrong, read_table, value_at  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases", "bench")
NAMES = ["v(a)", "i(va)"]

# RC ramp, the same values in the synthetic case and in the ngspice deck
RESISTANCE = 10e3
CAPACITANCE = 100e-15
SWING = 1.2
RAMP = 100e-9
TAU = RESISTANCE * CAPACITANCE
RUN = RAMP + 20 * TAU


def case(name):
    return os.path.join(CASES, name)


def step_up(value):
    return float(numpy.nextafter(value, math.inf))


def step_down(value):
    return float(numpy.nextafter(value, -math.inf))


# Delivered energy of the RC ramp in closed form
def rc_closed_form():
    span = RAMP
    resistor = (RESISTANCE * CAPACITANCE ** 2 * SWING ** 2 / span ** 2
                * (span - 2 * TAU * (1 - math.exp(-span / TAU)) + TAU / 2 * (1 - math.exp(-2 * span / TAU))))

    # Add the tail after the ramp, since the capacitor still lags by V*tau/T then
    left = SWING * TAU / span * (1 - math.exp(-span / TAU))
    resistor += CAPACITANCE * left ** 2 / 2 * (1 - math.exp(-2 * (RUN - span) / TAU))
    return resistor, resistor + CAPACITANCE * SWING ** 2 / 2


class ReadTable(unittest.TestCase):
    def test_good_table(self):
        print("read_table: three rows of time, v(a), i(va)")
        table = read_table(case("good.data"), NAMES)
        self.assertEqual(sorted(table), ["i(va)", "time", "v(a)"])
        numpy.testing.assert_array_equal(table["time"], [0.0, 1e-9, 2e-9])
        numpy.testing.assert_array_equal(table["v(a)"], [0.0, 0.6, 1.2])
        numpy.testing.assert_array_equal(table["i(va)"], [0.0, -1e-6, -2e-6])

    def test_garbled_tables_refused(self):
        for name in ("absent.data", "no_column.data", "not_number.data", "ragged.data",
                     "short_rows.data", "one_row.data", "backwards.data", "nan.data"):
            with self.subTest(table=name):
                print(f"read_table: {name} must be refused")
                with self.assertRaises(BenchError):
                    read_table(case(name), NAMES)


class ValueAt(unittest.TestCase):
    time = numpy.array([0.0, 1e-9, 2e-9])
    wave = numpy.array([0.0, 1.0, 4.0])

    def test_inside(self):
        print("value_at: first, middle and last time")
        self.assertEqual(value_at(self.time, self.wave, 0.0), 0.0)
        self.assertAlmostEqual(value_at(self.time, self.wave, 1.5e-9), 2.5)
        self.assertEqual(value_at(self.time, self.wave, 2e-9), 4.0)

    def test_just_outside(self):
        for at in (step_down(0.0), step_up(2e-9)):
            with self.subTest(at=at):
                print(f"value_at: {at:.17g} s lies outside the run")
                with self.assertRaises(BenchError):
                    value_at(self.time, self.wave, at)


class PairWrong(unittest.TestCase):
    threshold = 0.6

    def test_high_rail_at_threshold(self):
        print("pair_wrong: high rail at the threshold and one step above")
        self.assertTrue(pair_wrong(self.threshold, 0.0, self.threshold))
        self.assertFalse(pair_wrong(step_up(self.threshold), 0.0, self.threshold))

    def test_low_rail_at_threshold(self):
        print("pair_wrong: low rail at the threshold and one step below")
        self.assertTrue(pair_wrong(1.2, self.threshold, self.threshold))
        self.assertFalse(pair_wrong(1.2, step_down(self.threshold), self.threshold))

    def test_swapped_rails(self):
        print("pair_wrong: rails swapped")
        self.assertTrue(pair_wrong(0.0, 1.2, self.threshold))


class Judge(unittest.TestCase):
    # The highest low and the lowest high come from different samples, and the
    # lows undershoot below ground to show that the pick does not start at zero.
    first = {"stage": 1, "at": 25e-9, "high": 1.25, "low": -0.02}
    second = {"stage": 1, "at": 75e-9, "high": 1.10, "low": -0.05}
    other = {"stage": 2, "at": 50e-9, "high": 0.9, "low": 0.1}
    wrong = {"stage": 2, "at": 100e-9, "high": 0.5, "low": 0.7}

    def test_worst_levels_in_either_order(self):
        for order in ((self.first, self.second), (self.second, self.first)):
            with self.subTest(order=[sample["at"] for sample in order]):
                print(f"judge: stage 1 samples at {[sample['at'] * 1e9 for sample in order]} ns")
                errors, levels = judge(list(order), 0.6)
                self.assertEqual(errors, 0)
                self.assertEqual(levels[1], {"highest_low": -0.02, "lowest_high": 1.10, "judged": 2})

    def test_stages_kept_apart(self):
        for samples in ([self.first, self.other, self.wrong, self.second],
                        [self.wrong, self.second, self.other, self.first]):
            with self.subTest(stages=[sample["stage"] for sample in samples]):
                print(f"judge: two stages, one wrong pair, stages in the order "
                      f"{[sample['stage'] for sample in samples]}")
                errors, levels = judge(samples, 0.6)
                self.assertEqual(errors, 1)
                self.assertEqual(sorted(levels), [1, 2])
                self.assertEqual(levels[1], {"highest_low": -0.02, "lowest_high": 1.10, "judged": 2})
                self.assertEqual(levels[2], {"highest_low": 0.7, "lowest_high": 0.5, "judged": 2})


class HeldWindow(unittest.TestCase):
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    quiet = numpy.zeros(5)

    def test_crossing_between_samples(self):
        print("held_window: a held low peaks at 1.2 V between flat samples, 1 ns past 0.6 V")
        window = held_window(self.time, [numpy.array([0.0, 0.0, 1.2, 0.0, 0.0])], [], 0.5e-9, 3.5e-9, 0.6)
        self.assertTrue(window["lost"])
        self.assertEqual(window["highest_low"], 1.2)
        self.assertIsNone(window["lowest_high"])
        self.assertAlmostEqual(window["wrong_s"], 1e-9, delta=1e-21)

    def test_window_edge_judged(self):
        print("held_window: a held high falls through 0.6 V after the last sample inside the window")
        falling = numpy.array([1.2, 1.2, 1.2, 1.2, 0.0])
        window = held_window(self.time, [self.quiet], [falling], 0.0, 3.75e-9, 0.6)
        self.assertTrue(window["lost"])
        self.assertAlmostEqual(window["lowest_high"], 0.3)
        self.assertAlmostEqual(window["wrong_s"], 0.25e-9, delta=1e-21)
        self.assertFalse(held_window(self.time, [self.quiet], [falling], 0.0, 3.25e-9, 0.6)["lost"])

    def test_refused(self):
        for label, lows, highs, start, stop in (
                ("window past the run", [self.quiet], [], 0.0, step_up(4e-9)),
                ("empty window", [self.quiet], [], 2e-9, 2e-9),
                ("no rail", [], [], 0.0, 4e-9),
                ("nan on a rail", [numpy.array([0.0, math.nan, 0.0, 0.0, 0.0])], [], 0.0, 4e-9),
                ("rail shorter than the time axis", [self.quiet[:4]], [], 0.0, 3e-9)):
            with self.subTest(case=label):
                print(f"held_window: {label} must be refused")
                with self.assertRaises(BenchError):
                    held_window(self.time, lows, highs, start, stop, 0.6)


class JudgeHeld(unittest.TestCase):
    clean = {"stage": 4, "start": 100e-9, "highest_low": 0.2, "lowest_high": 1.0, "lost": False, "wrong_s": 0.0}
    lost = {"stage": 4, "start": 300e-9, "highest_low": 0.7, "lowest_high": 0.9, "lost": True, "wrong_s": 3e-9}
    recovered = {"stage": 4, "start": 500e-9, "highest_low": 0.1, "lowest_high": None, "lost": False, "wrong_s": 0.0}

    def test_worst_in_either_order(self):
        for windows in ([self.clean, self.lost, self.recovered], [self.recovered, self.lost, self.clean]):
            with self.subTest(starts=[window["start"] for window in windows]):
                print(f"judge_held: stage 4 windows from {[round(window['start'] * 1e9) for window in windows]} ns")
                lost, levels = judge_held(windows)
                self.assertEqual(lost, 1)
                self.assertEqual(levels[4], {"highest_low": 0.7, "lowest_high": 0.9, "windows": 3, "lost": 1,
                                             "longest_wrong_s": 3e-9})


class EnergyWindow(unittest.TestCase):
    # Linear voltage and constant current, so the trapezoids are exact
    time = numpy.linspace(0.0, 1e-9, 11)
    volts = time / 1e-9
    amps = numpy.full(11, -1e-3)

    def closed_form(self, start, stop):
        return 1e-3 * (stop ** 2 - start ** 2) / (2 * 1e-9)

    def test_whole_run(self):
        print("energy: window exactly the span of the run")
        self.assertAlmostEqual(energy(self.time, self.volts, self.amps, 0.0, 1e-9) / self.closed_form(0.0, 1e-9), 1.0,
                               places=12)

    def test_window_between_samples(self):
        print("energy: window edges between samples")
        measured = energy(self.time, self.volts, self.amps, 0.25e-9, 0.65e-9)
        self.assertAlmostEqual(measured / self.closed_form(0.25e-9, 0.65e-9), 1.0, places=12)

    def test_window_outside_run(self):
        for start, stop in ((0.0, step_up(1e-9)), (step_down(0.0), 1e-9)):
            with self.subTest(start=start, stop=stop):
                print(f"energy: window {start:.17g} to {stop:.17g} s passes the run")
                with self.assertRaises(BenchError):
                    energy(self.time, self.volts, self.amps, start, stop)

    def test_empty_window(self):
        for start, stop in ((0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9)):
            with self.subTest(start=start, stop=stop):
                print(f"energy: empty window {start * 1e9} to {stop * 1e9} ns")
                with self.assertRaises(BenchError):
                    energy(self.time, self.volts, self.amps, start, stop)


class EnergyRamp(unittest.TestCase):
    def check(self, label, time, volts, amps, tolerance):
        resistor, delivered = rc_closed_form()
        measured = energy(time, volts, amps, time[0], time[-1])
        print(f"energy: {label} ramp delivers {measured * 1e15:.4f} fJ, "
              f"closed form {delivered * 1e15:.4f} fJ ({measured / delivered - 1:+.4%})")
        self.assertLess(abs(measured / delivered - 1), tolerance)

        # Flip the current, so a swapped sign shows
        flipped = energy(time, volts, -amps, time[0], time[-1])
        self.assertLess(abs(flipped / -delivered - 1), tolerance)

    def test_synthetic_ramp(self):
        time = numpy.linspace(0.0, RUN, 12001)
        volts = SWING * numpy.minimum(time / RAMP, 1.0)

        # Build the charging current and the capacitor voltage
        ramp = time <= RAMP
        held = ~ramp
        charge = numpy.empty_like(time)
        capacitor = numpy.empty_like(time)
        charge[ramp] = CAPACITANCE * SWING / RAMP * (1 - numpy.exp(-time[ramp] / TAU))
        capacitor[ramp] = SWING / RAMP * (time[ramp] - TAU * (1 - numpy.exp(-time[ramp] / TAU)))
        left = SWING - SWING / RAMP * (RAMP - TAU * (1 - math.exp(-RAMP / TAU)))
        charge[held] = left / RESISTANCE * numpy.exp(-(time[held] - RAMP) / TAU)
        capacitor[held] = SWING - left * numpy.exp(-(time[held] - RAMP) / TAU)

        # Source current flows into its + terminal, so it is negative here
        amps = -charge
        self.check("synthetic", time, volts, amps, 0.01)

        # Check the resistor share on its own
        resistor, _ = rc_closed_form()
        dissipated = energy(time, volts - capacitor, amps, 0.0, RUN)
        print(f"energy: synthetic resistor takes {dissipated * 1e15:.4f} fJ, closed form {resistor * 1e15:.4f} fJ")
        self.assertLess(abs(dissipated / resistor - 1), 0.01)

    def test_ngspice_ramp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "rc.sp")
            table = os.path.join(folder, "rc.data")
            with open(deck, "w") as handle:
                handle.write("\n".join([
                    "RC ramp energy",
                    f"Vin in 0 PWL(0 0 {RAMP:.6e} {SWING})",
                    f"R1 in out {RESISTANCE:.6e}",
                    f"C1 out 0 {CAPACITANCE:.6e}",
                    f".tran 0.01n {RUN:.6e} 0 0.05n",
                    ".control",
                    "set num_threads=1",
                    "set wr_singlescale",
                    "set wr_vecnames",
                    "run",
                    f"wrdata {table} v(in) i(vin)",
                    ".endc",
                    ".end",
                    ""]))

            # Run one thread
            environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
            environment.setdefault("PDK_ROOT", "/opt/pdk")
            print("energy: running ngspice on the RC ramp")
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                                    text=True, timeout=120)
            log = result.stdout + result.stderr
            self.assertEqual(result.returncode, 0, log)
            self.assertNotIn("error", log.lower(), log)

            data = read_table(table, ["v(in)", "i(vin)"])
        self.assertAlmostEqual(data["time"][-1], RUN, delta=1e-15)
        self.check("ngspice", data["time"], data["v(in)"], data["i(vin)"], 0.02)


if __name__ == "__main__":
    unittest.main(verbosity=2)
