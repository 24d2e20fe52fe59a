# Power-clocked input rule of the block flow

import glob
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "inputs")
CHECK = os.path.join(ROOT, "block", "inputs.tcl")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# The driver calls the check as block/flow.tcl does right after link_design
DRIVER = """proc fail {{message}} {{
  puts stderr "flow: $message"
  exit 1
}}
foreach lef $::env(LEFS) {{
  read_lef $lef
}}
read_verilog $::env(VERILOG)
link_design $::env(DESIGN)
source {{{check}}}
set offences [check_power_clocked_inputs [ord::get_db_block]]
if {{[llength $offences] > 0}} {{ fail "power-clocked inputs break the input rule, listed above" }}
"""

OFFENCE = re.compile(r"^flow: power-clocked input (\S+) \((\S+)\) (.*)$", re.MULTILINE)


class CheckError(Exception):
    pass


def lefs():
    cells = sorted(path for path in glob.glob(os.path.join(ROOT, "lef", "*.lef"))
                   if os.path.basename(path) != "drape_site.lef")
    return [TECH_LEF, os.path.join(ROOT, "lef", "drape_site.lef")] + cells + [os.path.join(CASES, "cells.lef")]


# Run the check on one netlist in its own OpenROAD
def run_check(design, verilog=None, search_path=None):
    verilog = verilog or os.path.join(CASES, f"{design}.v")
    openroad = shutil.which("openroad", path=search_path)
    if openroad is None:
        raise CheckError("openroad is not on the PATH")
    for path in lefs() + [verilog, CHECK]:
        if not os.path.isfile(path):
            raise CheckError(f"missing input {path}")
    with tempfile.TemporaryDirectory() as folder:
        driver = os.path.join(folder, "driver.tcl")
        with open(driver, "w") as handle:
            handle.write(DRIVER.format(check=CHECK))
        environment = dict(os.environ, DESIGN=design, VERILOG=verilog, LEFS=" ".join(lefs()),
                           PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
        result = subprocess.run([openroad, "-exit", "-no_init", driver], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    return result.returncode, result.stdout


class RuleCase(unittest.TestCase):
    def passes(self, design, checked, verilog=None):
        code, output = run_check(design, verilog)
        self.assertEqual(code, 0, output)
        self.assertIn(f"flow: {checked} power-clocked data inputs checked, 0 offences", output)
        self.assertEqual(OFFENCE.findall(output), [], output)

    # Return each offending pin with its master and the rest of its line
    def fails(self, design, expected):
        code, output = run_check(design)
        self.assertEqual(code, 1, output)
        self.assertIn("flow: power-clocked inputs break the input rule", output)
        offences = {pin: (master, text) for pin, master, text in OFFENCE.findall(output)}
        self.assertEqual(sorted(offences), sorted(expected), output)
        for pin, words in expected.items():
            for word in words:
                self.assertIn(word, offences[pin][1], output)
        return offences


class Phases(RuleCase):
    def test_phase_before_passes(self):
        print("inputs: a VPCB gate reading a VPC gate passes")
        self.passes("phase_before", 4)

    def test_same_phase_fails(self):
        print("inputs: the same VPCB gate reading a VPCB gate fails on both rails")
        self.fails("same_phase", {"second/A": ("first/Y", "own phase VPCB"),
                                  "second/A_N": ("first/Y_N", "own phase VPCB")})

    def test_one_rail_of_a_pair(self):
        print("inputs: a good true rail and a same-phase false rail fail on the false rail only")
        self.fails("pair", {"gate/A_N": ("bad/Y_N", "own phase VPCB")})


class Sources(RuleCase):
    def test_block_pin_passes(self):
        print("inputs: a PAL gate reading block pins passes")
        self.passes("block_pin", 2)

    def test_static_output_fails(self):
        print("inputs: the same gate reading drape_inv_1 outputs fails")
        self.fails("static_output", {"gate/A": ("true_rail/Y (drape_inv_1)", "static output"),
                                     "gate/A_N": ("false_rail/Y (drape_inv_1)", "static output")})

    def test_floating_fails(self):
        print("inputs: an unconnected pin and an undriven wire fail")
        self.fails("floating", {"open_pin/A_N": ("no driver",), "open_net/A": ("no driver", "loose")})

    def test_constant_fails(self):
        print("inputs: inputs tied to 1'b1 and 1'b0 fail")
        self.fails("constant", {"gate/A": ("no driver", "constant"), "gate/A_N": ("no driver", "constant")})

    def test_library_tie_fails(self):
        print("inputs: the library's tie cells on an LPAL inverter fail on A and A_N")
        self.fails("library_tie", {"gate/A": ("tie_high/L_HI (drape_tiehi)", "static output"),
                                   "gate/A_N": ("tie_low/L_LO (drape_tielo)", "static output")})

    def test_static_mode_passes(self):
        print("inputs: MODE and MODE_N from CMOS inverters pass")
        self.passes("mode_static", 2)


class NewCells(RuleCase):
    def test_new_cell_passes(self):
        print("inputs: a three-input cell known only from its LEF, reading VPC gates, passes")
        self.passes("new_cell", 12)

    def test_tie_fails(self):
        print("inputs: the same cell with C on a tie cell fails on C only")
        self.fails("tie", {"gate/C": ("tie_high/L_HI (case_tie_hi)", "static output")})

    def test_two_clocks_fails(self):
        print("inputs: a cell with both VPC and VPCB fails")
        code, output = run_check("two_clocks")
        self.assertEqual(code, 1, output)
        self.assertIn("flow: gate: master case_two_clocks has both VPC and VPCB pins", output)


class Blocks(RuleCase):
    def test_allcells_passes(self):
        print("inputs: the allcells block passes with its 56 data inputs")
        self.passes("allcells", 56, os.path.join(ROOT, "block", "allcells.v"))


class Garbled(unittest.TestCase):
    def test_syntax_error_fails(self):
        print("inputs: a netlist with a syntax error fails")
        code, output = run_check("syntax")
        self.assertNotEqual(code, 0, output)
        self.assertIn("syntax.v line 4, syntax error", output)
        self.assertNotIn("checked", output)

    def test_unknown_master_fails(self):
        print("inputs: an instance of an unknown master fails")
        code, output = run_check("unknown_master")
        self.assertNotEqual(code, 0, output)
        self.assertIn("instance source LEF master drape_nosuch_vpcb not found", output)
        self.assertNotIn("checked", output)

    def test_missing_tool_and_netlist(self):
        print("inputs: a missing openroad or netlist is an error, never a pass")
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaises(CheckError):
                run_check("block_pin", search_path=empty)
        with self.assertRaises(CheckError):
            run_check("nosuch")


if __name__ == "__main__":
    unittest.main()
