import os
import subprocess
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
script = os.path.join(here, "..", "scripts", "block_summary.py")
cases = os.path.join(here, "cases")


def run(def_name, report="block_report.log"):
    return subprocess.run([sys.executable, script, os.path.join(cases, def_name), os.path.join(cases, report)],
                          capture_output=True, text=True)


class BlockSummary(unittest.TestCase):
    def test_counts_logic_and_library_cells(self):
        result = run("block_small.def")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("block: 3 cells, 2 of them rasinel (2 rasinel_sccerrb_1)", result.stdout)
        self.assertIn("utilisation 43 %", result.stdout)

    def test_missing_def_fails(self):
        result = run("no_such_block.def")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stdout)

    def test_no_components_section_fails(self):
        result = run("block_no_components.def")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no COMPONENTS section", result.stdout)

    def test_garbled_component_fails(self):
        result = run("block_garbled.def")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read the component line", result.stdout)

    def test_count_that_disagrees_fails(self):
        result = run("block_count.def")
        self.assertEqual(result.returncode, 1)
        self.assertIn("5 components under a count of 6", result.stdout)

    def test_block_without_library_cells_fails(self):
        result = run("block_kit_only.def")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no rasinel cell", result.stdout)

    def test_report_without_area_fails(self):
        result = run("block_small.def", report="block_report_garbled.log")
        self.assertEqual(result.returncode, 1)
        self.assertIn("gives no design area", result.stdout)


if __name__ == "__main__":
    unittest.main()
