"""Whole-channel bench arithmetic"""

import math
import sys
import tempfile
from array import array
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


PARAMS = {"t_edge": 0.1e-9, "t_in": 1.6e-6, "q_in": 2e-12, "i_in": 0.5e-6, "t_integrate_off": 5.8e-6,
          "pulses": 0, "q_pulse": 15e-15, "t_pulse": 60e-9, "n_pulse": 67}


class Sources(unittest.TestCase):

    def test_numbers_with_scale(self):
        self.assertAlmostEqual(bench.si_value("1.6u"), 1.6e-6, places=18)
        self.assertAlmostEqual(bench.si_value("15f"), 15e-15, places=25)
        self.assertEqual(bench.si_value("67"), 67)
        self.assertAlmostEqual(bench.si_value("2meg"), 2e6)
        with self.assertRaises(bench.BenchError):
            bench.si_value("{t_in}")

    def test_parameters_of_a_deck(self):
        params = bench.deck_params("* t\n.param package=1 t_in=1.6u t_run={t_stop}\n.PARAM t_edge=0.1n\n")
        self.assertEqual(sorted(params), ["package", "t_edge", "t_in"])
        self.assertAlmostEqual(params["t_edge"], 0.1e-9, places=20)

    def test_piecewise_linear_from_the_start(self):
        corners = [(0, 0), (100e-9, 0), (100.1e-9, "{vddd}")]
        self.assertEqual(bench.pwl_from(corners, 0.0), "pwl(0 0 1e-07 0 1.001e-07 {vddd})")

    def test_piecewise_linear_shifted(self):
        corners = [(0, 0), (150e-9, 0), (150.1e-9, "{vddd}"), (5.8e-6, "{vddd}"), (5.8001e-6, 0)]
        self.assertEqual(bench.pwl_from(corners, 3e-6), "pwl(0 {vddd} 2.8e-06 {vddd} 2.8001e-06 0)")
        self.assertEqual(bench.pwl_from(corners, 6e-6), 0)

    def test_restart_inside_an_edge_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pwl_from([(0, 0), (1e-9, "{i_in}")], 0.5e-9)

    def test_next_pulse(self):
        self.assertAlmostEqual(bench.next_edge(20e-9, 50e-9, 0.0), 20e-9, places=20)
        self.assertAlmostEqual(bench.next_edge(20e-9, 50e-9, 1.005e-6), 15e-9, places=15)
        self.assertAlmostEqual(bench.next_edge(20e-9, 50e-9, 1.02e-6), 0.0, places=15)

    def test_sources_at_the_start(self):
        text = bench.source_lines(PARAMS, 0.0)
        self.assertIn("vclk clk_src 0 pulse(0 {vddd} 2e-08 {t_edge} {t_edge} {25n-t_edge} 50n)", text)
        self.assertIn("iin in 0 pwl(0 0 1.6e-06 0 1.601e-06 {i_in} 5.6e-06 {i_in} 5.601e-06 0)", text)

    def test_sources_of_a_restart(self):
        text = bench.source_lines(PARAMS, 3.005e-6)
        self.assertIn("vrst rst_src 0 {vddd}", text)
        self.assertIn("pulse(0 {vddd} 1.5e-08 ", text)

    def test_previous_sample_steps_between_the_captures(self):
        text = bench.source_lines(PARAMS, 0.0)
        self.assertIn("vprevious previous_sample 0 pwl(0 0.9 2.5e-06 0.9 2.501e-06 0.4)", text)
        text = bench.source_lines(PARAMS, 2e-6)
        self.assertIn("vprevious previous_sample 0 pwl(0 0.9 5e-07 0.9 5.01e-07 0.4)", text)
        self.assertIn("vprevious previous_sample 0 0.4\n", bench.source_lines(PARAMS, 3.005e-6))

    def test_restart_with_the_clock_high(self):
        text = bench.source_lines(PARAMS, 3.03e-6)
        self.assertIn("vclk clk_src 0 pulse({vddd} 0 1.5e-08 {t_edge} {t_edge} {25n-t_edge} 50n)", text)

    def test_restart_inside_a_clock_edge_fails(self):
        for moment in (3.02005e-6, 3.04505e-6):
            with self.assertRaises(bench.BenchError):
                bench.source_lines(PARAMS, moment)

    def test_restart_inside_an_input_pulse_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.source_lines(dict(PARAMS, pulses=1), 1.6e-6 + 3 * 60e-9 + 0.5e-9)


def binary_raw(names, rows):
    """An ngspice binary raw file of a transient, built here."""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = array("d", [value for row in rows for value in row])
    if sys.byteorder != "little":
        data.byteswap()
    return ("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes()


class Restarts(unittest.TestCase):

    def test_read_binary_raw(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            path.write_bytes(binary_raw(["time", "v(a)", "b#dbody"], [(0, 1, 2), (1e-9, 3, 4)]))
            columns, kinds = bench.read_raw(path)
        self.assertEqual(list(columns["a"]), [1, 3])
        self.assertEqual(kinds["b#dbody"], "voltage")

    def test_short_binary_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.raw"
            path.write_bytes(binary_raw(["time", "v(a)"], [(0, 1), (1e-9, 3)])[:-8])
            with self.assertRaises(bench.BenchError):
                bench.read_raw(path)

    def test_state_holds_nodes_but_not_inner_or_free_ones(self):
        names = ["time", "vddd_l", "b#dbody"] + [f"n{index}" for index in range(120)]
        columns = {name: [0.5, 0.7] for name in names}
        kinds = {name: "time" if name == "time" else "voltage" for name in names}
        lines = bench.state_lines(columns, kinds, 1)
        self.assertEqual(len(lines), 120)
        self.assertEqual(lines[0], ".ic v(n0)=0.7")

    def test_state_with_a_nan_fails(self):
        names = [f"n{index}" for index in range(120)]
        columns = {name: [math.nan] for name in names}
        with self.assertRaises(bench.BenchError):
            bench.state_lines(columns, {name: "voltage" for name in names}, 0)

    def quiet_columns(self, points, high=()):
        """Timing signals on a 1 ns grid from 3 us on, each high over its own index ranges."""
        columns = {"time": [index * 1e-9 for index in range(points)]}
        for name in bench.EDGE_NODES:
            spans = dict(high).get(name, [])
            columns[name] = [1.2 if any(a <= k <= b for a, b in spans) else 0.0 for k in range(points)]
        return columns

    def test_quiet_moment_between_edges(self):
        # clock edges at 3.020, 3.045, 3.070 ... us; fold edges at indices 330 and 340
        columns = self.quiet_columns(400, {"xchan.fold": [(330, 340)]})
        index = bench.quiet_moment(columns, 3e-6, 3e-6 + 390e-9, PARAMS, 1.2)
        self.assertEqual(index, 367)
        moment = 3e-6 + columns["time"][index]
        self.assertGreater(min(abs(moment - edge) for edge in bench.clock_edges(PARAMS, 3e-6, 3.4e-6)), 2e-9)

    def test_quiet_moment_inside_a_fold(self):
        # phi2 rises at 352 and falls after 368 inside a fold from 350 to 375, so 366 on its flat
        # top is the latest moment; the clock edge at 3.370 us rules out 368
        columns = self.quiet_columns(400, {"xchan.fold": [(350, 375)], "xchan.phi2": [(352, 368)],
                                           "xchan.phi1": [(0, 349), (371, 399)]})
        index = bench.quiet_moment(columns, 3e-6, 3e-6 + 388e-9, PARAMS, 1.2)
        self.assertEqual(index, 366)

    def test_quiet_moment_skips_a_handshake_edge(self):
        columns = self.quiet_columns(400, {"sample_ack": [(366, 399)]})
        index = bench.quiet_moment(columns, 3e-6, 3e-6 + 390e-9, PARAMS, 1.2)
        self.assertEqual(index, 363)

    def test_no_quiet_moment(self):
        columns = self.quiet_columns(30)
        self.assertIsNone(bench.quiet_moment(columns, 3e-6, 3e-6 + 29e-9, PARAMS, 1.2))

    def test_missing_timing_signal_fails(self):
        columns = self.quiet_columns(400)
        del columns["xchan.phi2"]
        with self.assertRaises(KeyError):
            bench.quiet_moment(columns, 3e-6, 3e-6 + 390e-9, PARAMS, 1.2)

    def test_clock_edges(self):
        edges = bench.clock_edges(PARAMS, 1.0e-6, 1.05e-6)
        for edge in (1.02e-6, 1.045e-6):
            self.assertTrue(any(abs(edge - e) < 1e-15 for e in edges))
        self.assertFalse(any(abs(1.0325e-6 - e) < 1e-9 for e in edges))

    def test_crossing_and_value(self):
        time, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 1]
        self.assertAlmostEqual(bench.crossing(time, values, 0.5, 2), 2.5)
        self.assertAlmostEqual(bench.value_at(time, values, 1.25), 0.75)
        with self.assertRaises(bench.BenchError):
            bench.crossing(time, values, 0.5, 3)

    def test_stitched_pieces(self):
        waves = bench.stitched([(0.0, {"time": [0, 1e-9], "a": [1, 2]}), (2e-9, {"time": [0, 1e-9], "a": [3, 4]})])
        for moment, expected in zip(waves["time"], [0, 1e-9, 2e-9, 3e-9]):
            self.assertAlmostEqual(moment, expected, places=20)
        self.assertEqual(waves["a"], [1, 2, 3, 4])

    def test_nodes_of_a_short_run(self):
        names = "".join(f"\t{index}\tv(n{index})\tvoltage\n" for index in range(1, 121))
        text = f"No. Variables: 122\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n{names}\t121\tm1#dbody\tvoltage\nValues:\n"
        nodes = bench.saved_nodes(text)
        self.assertEqual((len(nodes), nodes[0]), (120, "n1"))

    def test_too_few_nodes_fail(self):
        text = ("No. Variables: 4\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(xchan.a)\tvoltage\n"
                "\t2\txchan.m1#dbody\tvoltage\n\t3\tvdda#branch\tcurrent\nValues:\n")
        with self.assertRaises(bench.BenchError):
            bench.saved_nodes(text)


if __name__ == "__main__":
    unittest.main()
