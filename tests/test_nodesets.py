"""Nodesets from a short run"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import nodesets  # noqa: E402

VARIABLES = [("time", "time"), ("v(a)", "voltage"), ("i(v1)", "current"), ("v(xchan.out)", "voltage"),
             ("v(xchan.x1.n#body)", "voltage")]
POINTS = [[0.0, 0.0, 0.0, 0.55, 1.0], [15e-9, 1.2, -4.650372077594526e-4, 0.625, 1.1]]


def raw_text(points=POINTS, last_values=None):
    """An ASCII raw file of a short transient, as ngspice writes it."""
    lines = ["Title: * short run for the nodeset tests", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(VARIABLES)}", f"No. Points: {len(POINTS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(VARIABLES)]
    lines.append("Values:")
    for number, point in enumerate(points):
        values = [f"{value:.15e}" for value in point]
        if last_values and number == len(points) - 1:
            values = last_values
        lines.append(f" {number}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


class LastPoint(unittest.TestCase):

    def test_last_point_values(self):
        point = nodesets.read_last_point(raw_text())
        values = {name: value for name, _, value in point}
        self.assertAlmostEqual(values["time"], 15e-9)
        self.assertAlmostEqual(values["v(xchan.out)"], 0.625)
        self.assertAlmostEqual(values["v(a)"], 1.2)

    def test_only_node_voltages_under_the_prefix(self):
        lines = nodesets.nodeset_lines(nodesets.read_last_point(raw_text()), "xchan.")
        self.assertEqual(lines, [".nodeset v(xchan.out)=0.625"])

    def test_prefix_with_no_node_fails(self):
        point = nodesets.read_last_point(raw_text())
        with self.assertRaises(nodesets.RawError):
            nodesets.nodeset_lines(point, "xnone.")

    def test_cut_file_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point(raw_text(points=POINTS[:1]))

    def test_garbled_value_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point(raw_text(last_values=["1.5e-08", "1.2", "-4.6e-04", "6.25e-0x", "1.1"]))

    def test_not_a_raw_file_fails(self):
        with self.assertRaises(nodesets.RawError):
            nodesets.read_last_point("channel: transient\n")


if __name__ == "__main__":
    unittest.main()
