"""Whole-channel bench arithmetic"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import channel_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
FEMTO = 1e-15


class Reconstruction(unittest.TestCase):

    def test_known_charge(self):
        charge = bench.reconstruct(80, 25 * FEMTO, 100 * FEMTO, 0.55, 0.60)
        self.assertAlmostEqual(charge / FEMTO, 2005.0, places=6)

    def test_base_and_end_in_both_orders(self):
        forward = bench.reconstruct(80, 25 * FEMTO, 100 * FEMTO, 0.55, 0.60)
        swapped = bench.reconstruct(80, 25 * FEMTO, 100 * FEMTO, 0.60, 0.55)
        self.assertAlmostEqual((forward - swapped) / FEMTO, 10.0, places=6)

    def test_ideal_count(self):
        self.assertEqual(bench.ideal_count(2004.6 * FEMTO, 25 * FEMTO, 100 * FEMTO, 0.675, 0.55), 80)
        self.assertEqual(bench.ideal_count(2004.6 * FEMTO, 27.5 * FEMTO, 110 * FEMTO, 0.675, 0.55), 73)
        self.assertEqual(bench.ideal_count(2004.6 * FEMTO, 22.5 * FEMTO, 90 * FEMTO, 0.675, 0.55), 89)
        # a packet twice as large halves the count
        self.assertEqual(bench.ideal_count(2004.6 * FEMTO, 50 * FEMTO, 100 * FEMTO, 0.675, 0.55), 40)

    def test_ideal_count_below_first_fold(self):
        self.assertEqual(bench.ideal_count(10 * FEMTO, 25 * FEMTO, 100 * FEMTO, 0.675, 0.55), 0)
        self.assertEqual(bench.ideal_count(12.6 * FEMTO, 25 * FEMTO, 100 * FEMTO, 0.675, 0.55), 1)

    def test_packet_from_fold_period(self):
        self.assertAlmostEqual(bench.packet_charge(0.5e-6, 1.0e-6, 1.5e-6, 10) / FEMTO, 25.0, places=9)
        with self.assertRaises(bench.BenchError):
            bench.packet_charge(0.5e-6, 1.5e-6, 1.0e-6, 10)


class Decoding(unittest.TestCase):

    def test_count_with_overflow_as_ninth_bit(self):
        high, low = 1.2, 0.0
        bits = [low, low, low, low, high, low, high, low]
        self.assertEqual(bench.decode_count(bits, low, 1.2), 80)
        self.assertEqual(bench.decode_count(bits, high, 1.2), 336)

    def test_bit_order(self):
        self.assertEqual(bench.decode_count([1.2] + [0.0] * 7, 0.0, 1.2), 1)
        self.assertEqual(bench.decode_count([0.0] * 7 + [1.2], 0.0, 1.2), 128)

    def test_mid_level_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.decode_count([0.6] + [0.0] * 7, 0.0, 1.2)

    def test_wrong_width_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.decode_count([0.0] * 7, 0.0, 1.2)


class ResidueCurve(unittest.TestCase):

    def test_inverse_of_linear_curve(self):
        curve = bench.read_curve(CASES / "residue_curve_linear.txt")
        self.assertAlmostEqual(bench.invert_curve(curve, 0.54), 0.55, places=9)
        self.assertAlmostEqual(bench.invert_curve(curve, 0.50), 0.50, places=9)

    def test_falling_curve(self):
        curve = [(0.4, 0.9), (0.5, 0.8), (0.6, 0.7)]
        self.assertAlmostEqual(bench.invert_curve(curve, 0.75), 0.55, places=9)

    def test_outside_curve_fails(self):
        curve = bench.read_curve(CASES / "residue_curve_linear.txt")
        with self.assertRaises(bench.BenchError):
            bench.invert_curve(curve, 0.9)

    def test_garbled_curve_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_curve(CASES / "residue_curve_garbled.txt")

    def test_missing_curve_fails(self):
        with self.assertRaises(OSError):
            bench.read_curve(CASES / "no_such_curve.txt")


class Values(unittest.TestCase):

    def test_read_known_values(self):
        text = (CASES / "channel_log_window.txt").read_text()
        values = bench.read_values(text, ["t_base", "t_end", "res_base", "logic_high"])
        self.assertAlmostEqual(values["t_end"] - values["t_base"], 4.7e-6, places=12)
        self.assertEqual(values["logic_high"], 1.2)

    def test_missing_value_fails(self):
        text = (CASES / "channel_log_window.txt").read_text()
        with self.assertRaises(bench.BenchError):
            bench.read_values(text, ["t_base", "bit0"])

    def test_failed_measure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_values("t_base = failed\n", ["t_base"])


class Stops(unittest.TestCase):

    def test_stop_time_and_cost(self):
        text = (CASES / "channel_log_stopped.txt").read_text()
        self.assertAlmostEqual(bench.stop_time(text), 1.9906e-6, places=12)
        cost = bench.run_cost(text)
        self.assertEqual((cost["cpu_s"], cost["timepoints"], cost["iterations"]), (1281.98, 20544, 70011))

    def test_run_that_went_through(self):
        text = (CASES / "channel_log_window.txt").read_text()
        self.assertIsNone(bench.stop_time(text))

    def test_abort_without_time_is_a_stop(self):
        stopped = bench.stop_time("run simulation(s) aborted\n")
        self.assertIsNotNone(stopped)

    def test_missing_cost_is_not_a_number(self):
        cost = bench.run_cost("channel: transient\n")
        self.assertTrue(all(value != value for value in cost.values()))

    def test_injected_charge_of_the_pulse_train(self):
        self.assertAlmostEqual(bench.injected_charge("pulses", 5.9e-6) / FEMTO, 1005.0, places=6)
        self.assertAlmostEqual(bench.injected_charge("window", 5.9e-6) / FEMTO, 2000.0, places=6)


class Decks(unittest.TestCase):

    def test_relative_includes_become_absolute(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "benches" / "deck.sp"
            deck.parent.mkdir()
            (Path(folder) / "spice").mkdir()
            (Path(folder) / "spice" / "core.spice").write_text("* core\n")
            (deck.parent / "state.spice").write_text("* state\n")
            deck.write_text("* deck\n.include ../spice/core.spice\n.include state.spice\n.include /opt/x.lib\n"
                            ".include nodesets.spice\n.end\n")
            text = bench.deck_text(deck, "/h.spice", "/n.spice")
        includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        self.assertEqual(includes, ["/h.spice", "/n.spice", str(Path(folder).resolve() / "spice/core.spice"),
                                    str(Path(folder).resolve() / "benches/state.spice"), "/opt/x.lib", "nodesets.spice"])

    def test_deck_without_title_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text(".include state.spice\n.end\n")
            with self.assertRaises(bench.BenchError):
                bench.deck_text(deck, "/h.spice", "/n.spice")


if __name__ == "__main__":
    unittest.main()
