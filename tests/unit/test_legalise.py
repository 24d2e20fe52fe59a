# Segment packing of the block flow

import os
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LEGALISE = os.path.join(ROOT, "block", "legalise.tcl")
FLOW = os.path.join(ROOT, "block", "flow.tcl")
DENSE = os.path.join(ROOT, "tests", "cases", "dense", "dense.v")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
# The cells of the dense block, as its sign-off configuration lists them
with open(os.path.join(ROOT, "signoff", "dense.toml"), "rb") as handle:
    CELLS = tomllib.load(handle)["library"]["cells"]


# Evaluate a script after sourcing the packing procs, and return what it prints
def tcl(script):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise AssertionError("tclsh is not on the PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.tcl")
        with open(path, "w") as handle:
            handle.write(f"source {{{LEGALISE}}}\n{script}\n")
        result = subprocess.run([tclsh, path], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


class FirstFit(unittest.TestCase):
    def test_exact_room_fits(self):
        print("legalise: widths that fill two segments exactly fit, one unit more does not")
        segments = "{{0 0 10} {1 0 6}}"
        self.assertEqual(tcl(f"puts [first_fit {{6 4 6}} {segments}]"), "0 0 1")
        self.assertEqual(tcl(f"puts [llength [first_fit {{6 5 6}} {segments}]]"), "0")

    def test_widest_first_in_either_order(self):
        print("legalise: the widest cell is placed first whatever its place in the list")
        segments = "{{0 0 7} {1 0 5}}"
        self.assertEqual(tcl(f"puts [first_fit {{5 7}} {segments}]"), "1 0")
        self.assertEqual(tcl(f"puts [first_fit {{7 5}} {segments}]"), "0 1")

    def test_cell_wider_than_every_segment(self):
        print("legalise: a cell wider than every segment does not fit, whatever the total room")
        self.assertEqual(tcl("puts [llength [first_fit {12} {{0 0 10} {1 0 10}}]]"), "0")

    def test_garbled_width_fails(self):
        print("legalise: a width that is not a number is an error")
        with self.assertRaises(RuntimeError):
            tcl("puts [first_fit {six} {{0 0 10}}]")


class NearestFit(unittest.TestCase):
    # Two rows 10 units tall, one segment each
    SEGMENTS = "{{0 0 20} {1 0 20}}"
    ROWS = "{0 10} 10"

    def test_nearest_row_in_either_order(self):
        print("legalise: each cell goes to the row nearest its centre, in either order of the cells")
        self.assertEqual(tcl(f"puts [nearest_fit {{{{4 5 4}} {{4 5 16}}}} {self.SEGMENTS} {self.ROWS}]"), "0 1")
        self.assertEqual(tcl(f"puts [nearest_fit {{{{4 5 16}} {{4 5 4}}}} {self.SEGMENTS} {self.ROWS}]"), "1 0")

    def test_full_row_sends_cell_on(self):
        print("legalise: a cell that no longer fits its nearest row goes to the next")
        self.assertEqual(tcl(f"puts [nearest_fit {{{{12 5 4}} {{10 5 4}}}} {self.SEGMENTS} {self.ROWS}]"), "0 1")

    def test_no_room_returns_empty(self):
        print("legalise: cells one unit over the total room are not placed")
        self.assertEqual(tcl(f"puts [llength [nearest_fit {{{{20 5 4}} {{21 5 16}}}} {self.SEGMENTS} {self.ROWS}]]"),
                         "0")


class PackSegment(unittest.TestCase):
    def test_order_and_wanted_places(self):
        print("legalise: cells keep the order of their wanted places and move right only as needed")
        self.assertEqual(tcl("puts [pack_segment {{b 4 8} {a 4 0}} 0 20 2]"), "{a 0} {b 8}")
        self.assertEqual(tcl("puts [pack_segment {{a 4 0} {b 4 8}} 0 20 2]"), "{a 0} {b 8}")

    def test_pushed_left_at_the_end(self):
        print("legalise: a cell wanted past the segment's end is packed against it, on a site")
        self.assertEqual(tcl("puts [pack_segment {{a 4 3} {b 4 30}} 0 20 2]"), "{a 2} {b 16}")

    def test_overfull_segment_fails(self):
        print("legalise: cells one unit wider than the segment are an error")
        with self.assertRaises(RuntimeError):
            tcl("puts [pack_segment {{a 10 0} {b 11 0}} 0 20 1]")


class TapPositions(unittest.TestCase):
    def test_one_tap_reaches_both_ends(self):
        print("legalise: one tap in the middle serves 80 sites at a 41-site reach, and 81 sites take two")
        self.assertEqual(tcl("puts [tap_positions 80 2 12 41]"), "39")
        self.assertEqual(tcl("puts [tap_positions 81 2 12 41]"), "19 59")

    def test_wider_cell_needs_more_taps(self):
        print("legalise: a wider cell between two taps needs a third tap where a narrower one does not")
        self.assertEqual(tcl("puts [llength [tap_positions 147 2 3 41]]"), "2")
        self.assertEqual(tcl("puts [llength [tap_positions 147 2 12 41]]"), "3")

    def test_no_reach_returns_empty(self):
        print("legalise: a reach shorter than a tap gives no spread of taps")
        self.assertEqual(tcl("puts [llength [tap_positions 20 2 3 1]]"), "0")

    def test_garbled_row_fails(self):
        print("legalise: a row width that is not a number is an error")
        with self.assertRaises(RuntimeError):
            tcl("puts [tap_positions wide 2 12 41]")


class FlowRefusals(unittest.TestCase):
    # Run the block flow on the dense block and return its exit status and output
    def flow(self, rows, utilisation):
        openroad = shutil.which("openroad")
        if openroad is None:
            raise AssertionError("openroad is not on the PATH")
        lefs = [os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
                os.path.join(ROOT, "lef", "drape_site.lef")] + [os.path.join(ROOT, "lef", f"{cell}.lef") for cell in CELLS]
        for path in lefs + [DENSE, FLOW]:
            if not os.path.isfile(path):
                raise AssertionError(f"missing input {path}")
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, DESIGN="dense", VERILOG=DENSE, OUT=folder, LEFS=" ".join(lefs),
                               RULES=os.path.join(KIT, "libs.tech", "klayout", "tech", "drc", "rule_decks",
                                                  "sg13g2_tech_default.json"),
                               ROWS=str(rows), UTILISATION=str(utilisation), PDK="ihp-sg13g2",
                               PDK_ROOT=os.path.dirname(KIT))
            result = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", FLOW], cwd=folder,
                                    env=environment, capture_output=True, text=True, timeout=300)
        return result.returncode, result.stdout + result.stderr

    def test_overfull_rows_do_not_pack(self):
        print("legalise: 15 rows at 99 % leave fewer free sites than the cells take, and the flow says what to change")
        status, output = self.flow(15, 0.99)
        self.assertEqual(status, 1)
        self.assertRegex(output, r"flow: \d+ sites of logic do not pack into the \d+ segments")
        self.assertIn("lower UTILISATION (now 0.99) or change ROWS (now 15)", output)

    def test_one_row_is_refused(self):
        print("legalise: one row cannot hold a cell in both orientations, and the flow asks for two")
        status, output = self.flow(1, 0.8)
        self.assertEqual(status, 1)
        self.assertIn("use 2 rows or more", output)

    def test_core_narrower_than_a_cell(self):
        print("legalise: 400 rows make the core narrower than the widest cell, and the flow says so")
        status, output = self.flow(400, 0.8)
        self.assertEqual(status, 1)
        self.assertRegex(output, r"narrower than a [0-9.]+ um cell: use fewer rows")


if __name__ == "__main__":
    unittest.main()
