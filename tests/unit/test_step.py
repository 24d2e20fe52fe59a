# Step timer of make check

import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STEP = os.path.join(ROOT, "tools", "step.sh")


def step(*arguments):
    return subprocess.run([STEP, *arguments], capture_output=True, text=True)


class Step(unittest.TestCase):
    def test_passing_step(self):
        print("step: a passing step prints its name and wall time and exits 0")
        result = step("pause", "sleep", "0.2")
        self.assertEqual(result.returncode, 0)
        seconds = float(re.fullmatch(r"step pause: (\d+\.\d) s\n", result.stdout).group(1))
        self.assertGreaterEqual(seconds, 0.2)
        self.assertLess(seconds, 5.0)

    def test_failing_step_keeps_its_status(self):
        print("step: a failing step prints its time and keeps its exit status")
        result = step("broken", "sh", "-c", "exit 3")
        self.assertEqual(result.returncode, 3)
        self.assertRegex(result.stdout, r"^step broken: failed with status 3 after \d+\.\d s\n$")

    def test_missing_command_fails(self):
        print("step: a command that does not exist fails, and so does a call without one")
        result = step("absent", os.path.join(ROOT, "no-such-command"))
        self.assertEqual(result.returncode, 127)
        self.assertIn("failed with status 127", result.stdout)
        self.assertEqual(step("lonely").returncode, 2)


if __name__ == "__main__":
    unittest.main()
