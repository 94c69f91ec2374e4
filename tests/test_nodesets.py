"""Nodesets from a short run"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import nodesets  # noqa: E402

CASES = ROOT / "tests" / "cases"


class LastPoint(unittest.TestCase):

    def test_last_point_values(self):
        point = nodesets.read_last_point((CASES / "short_run.raw").read_text())
        values = {name: value for name, _, value in point}
        self.assertAlmostEqual(values["time"], 15e-9)
        self.assertAlmostEqual(values["v(xchan.out)"], 0.625)
        self.assertAlmostEqual(values["v(a)"], 1.2)

    def test_only_node_voltages_under_the_prefix(self):
        lines = nodesets.nodeset_lines(nodesets.read_last_point((CASES / "short_run.raw").read_text()), "xchan.")
        self.assertEqual(lines, [".nodeset v(xchan.out)=0.625"])

    def test_prefix_with_no_node_fails(self):
        point = nodesets.read_last_point((CASES / "short_run.raw").read_text())
        with self.assertRaises(nodesets.RawError):
            nodesets.nodeset_lines(point, "xnone.")

    def test_cut_file_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point((CASES / "short_run_cut.raw").read_text())

    def test_garbled_value_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point((CASES / "short_run_garbled.raw").read_text())

    def test_not_a_raw_file_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point("channel: transient\n")


if __name__ == "__main__":
    unittest.main()
