import os
import subprocess
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
script = os.path.join(here, "..", "scripts", "cell_area.py")
cases = os.path.join(here, "cases")


def run(lef, cell="rasinel_case_area", limits="area_limits.toml", row="case_area"):
    return subprocess.run([sys.executable, script, os.path.join(cases, lef), cell, os.path.join(cases, limits), row],
                          capture_output=True, text=True)


class CellArea(unittest.TestCase):
    def test_at_the_limit_passes(self):
        result = run("area_at_limit.lef")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("area = 52.6176 um2", result.stdout)

    def test_just_past_the_limit_fails(self):
        result = run("area_past_limit.lef")
        self.assertEqual(result.returncode, 1)
        self.assertIn("MISSED", result.stdout)

    def test_missing_lef_fails(self):
        result = run("no_such_file.lef")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no_such_file.lef", result.stderr)

    def test_garbled_size_fails(self):
        result = run("area_garbled.lef")
        self.assertEqual(result.returncode, 1)
        self.assertIn("unreadable SIZE", result.stderr)

    def test_unknown_cell_fails(self):
        result = run("area_at_limit.lef", cell="rasinel_case_other")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no MACRO rasinel_case_other", result.stderr)

    def test_missing_row_fails(self):
        result = run("area_at_limit.lef", row="no_such_row")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no row no_such_row", result.stderr)


if __name__ == "__main__":
    unittest.main()
