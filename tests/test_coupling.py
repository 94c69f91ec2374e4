"""Tests of the coupling bench's arithmetic"""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coupling  # noqa: E402
from channel_bench import BenchError  # noqa: E402

CF = 100e-15
HIGH = 1.2

# known parts of the synthetic run, in volts at the integrator output
PERIOD = 2e-6
CAPTURE = 30e-6
BASE = 110e-6
FIXED = -40e-6
PER_BIT = 15e-6
FAST_EDGES = [20e-9 + 6e-9 * k for k in range(18)]
SLOW_EDGES = [172e-9 + 50e-9 * k for k in range(37)]
T_HOLD, T_CAPTURE, T_RELEASE = 257e-9, 266e-9, 700e-9
LAST_GCLK = SLOW_EDGES[15]
FOLDS = [SLOW_EDGES[20 + 2 * i] + 33e-9 for i in range(8)]


def high_between(moment, starts, width):
    return any(start <= moment < start + width for start in starts)


def synthetic(package_fold_shift=0.0, drop=None):
    """Waveforms of both copies with known steps in the package copy's output."""
    steps = [(edge + 2e-9, PERIOD) for edge in SLOW_EDGES]
    steps += [(T_CAPTURE + 4e-9, CAPTURE), (400.5e-9, (BASE - CAPTURE) / 2), (690.5e-9, (BASE - CAPTURE) / 2)]
    steps += [(start + 10e-9, FIXED + PER_BIT * coupling.toggles(k)) for k, start in enumerate(FOLDS, start=1)]
    time = [k * 0.25e-9 for k in range(int(2.0e-6 / 0.25e-9) + 1)]
    waves = {"time": time, "vddd_pin": [HIGH] * len(time)}
    waves["clk_src"] = [HIGH if high_between(t, FAST_EDGES, 3e-9) or high_between(t, SLOW_EDGES, 25e-9) else 0.0
                        for t in time]
    gclk_edges = FAST_EDGES + [edge for edge in SLOW_EDGES if edge <= LAST_GCLK]
    for copy, shift in (("xchan1", package_fold_shift), ("xchan2", 0.0)):
        waves[f"{copy}.hold"] = [HIGH if T_HOLD <= t < T_RELEASE else 0.0 for t in time]
        waves[f"{copy}.capture"] = [HIGH if T_CAPTURE <= t < T_RELEASE else 0.0 for t in time]
        waves[f"{copy}.fold"] = [HIGH if high_between(t, [start + shift for start in FOLDS], 15e-9) else 0.0
                                 for t in time]
        waves[f"{copy}.xlogic.gclk"] = [HIGH if high_between(t, FAST_EDGES, 3e-9)
                                        or high_between(t, [e for e in gclk_edges if e > 150e-9], 25e-9) else 0.0
                                        for t in time]
    waves["xchan2.out"] = [0.5] * len(time)
    waves["xchan1.out"] = [0.5 + sum(size for moment, size in steps if moment <= t) for t in time]
    if drop:
        del waves[drop]
    return waves


class Toggles(unittest.TestCase):
    def test_counts(self):
        print("coupling test: toggle counts")
        self.assertEqual([coupling.toggles(k) for k in range(1, 9)], [1, 2, 1, 3, 1, 2, 1, 4])
        self.assertEqual(coupling.toggles(16), 5)
        self.assertEqual(coupling.toggles(256), 9)

    def test_bad_fold(self):
        for fold in (0, -3, 2.5):
            with self.assertRaises(BenchError):
                coupling.toggles(fold)


class Fit(unittest.TestCase):
    def test_line(self):
        print("coupling test: fold fit")
        bits = [1, 2, 1, 3, 1, 2, 1, 4]
        fixed, per_bit, residual = coupling.fit_folds(bits, [-2.0 + 0.5 * b for b in bits])
        self.assertAlmostEqual(fixed, -2.0, places=12)
        self.assertAlmostEqual(per_bit, 0.5, places=12)
        self.assertAlmostEqual(residual, 0.0, places=12)

    def test_least_squares(self):
        fixed, per_bit, residual = coupling.fit_folds([1, 2, 3, 4], [1.0, 3.0, 2.0, 4.0])
        self.assertAlmostEqual(per_bit, 0.8)
        self.assertAlmostEqual(fixed, 0.5)
        self.assertGreater(residual, 0.0)

    def test_too_few(self):
        with self.assertRaises(BenchError):
            coupling.fit_folds([1, 2, 1], [0.0, 1.0, 0.0])
        with self.assertRaises(BenchError):
            coupling.fit_folds([1, 1, 1, 1], [0.0, 1.0, 0.0, 1.0])
        with self.assertRaises(BenchError):
            coupling.fit_folds([1, 2, 1, 3], [0.0, 1.0, 0.0])
        with self.assertRaises(BenchError):
            coupling.fit_folds([1, 2, 1, 3], [0.0, math.nan, 0.0, 1.0])


class Sum(unittest.TestCase):
    PARTS = {"base": 3.0, "fold_fixed": -1.0, "fold_per_bit": 0.25, "period": 0.01, "capture": 0.5}

    def test_window(self):
        print("coupling test: window sum")
        # eight folds toggle 15 bits in all
        self.assertAlmostEqual(coupling.window_sum(self.PARTS, 8, 99), 3.0 - 8.0 + 0.25 * 15 + 0.99 + 0.5)
        self.assertAlmostEqual(coupling.window_sum(self.PARTS, 0, 0), 3.5)

    def test_missing_part(self):
        for name in self.PARTS:
            parts = dict(self.PARTS)
            del parts[name]
            with self.assertRaises(BenchError):
                coupling.window_sum(parts, 80, 99)
        with self.assertRaises(BenchError):
            coupling.window_sum(dict(self.PARTS, period=math.nan), 80, 99)
        with self.assertRaises(BenchError):
            coupling.window_sum(self.PARTS, -1, 99)


class Pulses(unittest.TestCase):
    def test_corner_sizes(self):
        print("coupling test: pulses sized for the corner")
        overrides = coupling.pulse_overrides(110.4517e-15, 27.5172e-15)
        self.assertEqual(overrides, {"cf_eff": "110.4517f", "q_packet": "27.5172f"})
        text = coupling.deck_text(coupling.TEMPLATE, "header.spice", "cells.spice", overrides)
        self.assertIn(".param cf_eff=110.4517f q_packet=27.5172f", text)
        self.assertIn("q_first={0.15 * cf_eff} q_fold={q_packet}", text)

    def test_out_of_range(self):
        for cf_eff, q_packet in ((110.45, 27.5e-15), (110.45e-15, 27.5), (math.nan, 27.5e-15), (110e-15, -25e-15)):
            with self.assertRaises(BenchError):
                coupling.pulse_overrides(cf_eff, q_packet)


class Events(unittest.TestCase):
    def test_known_parts(self):
        print("coupling test: events of a synthetic run")
        parts = coupling.read_events(synthetic(), "xchan1", "xchan2", CF)
        self.assertAlmostEqual(parts["period"], CF * PERIOD, delta=1e-22)
        self.assertAlmostEqual(parts["base"], CF * BASE, delta=1e-21)
        self.assertAlmostEqual(parts["capture"], CF * CAPTURE, delta=1e-21)
        self.assertAlmostEqual(parts["fold_fixed"], CF * FIXED, delta=1e-21)
        self.assertAlmostEqual(parts["fold_per_bit"], CF * PER_BIT, delta=1e-21)
        self.assertEqual(parts["fold_bits"], [1, 2, 1, 3, 1, 2, 1, 4])

    def test_swapped_copies_flip_the_sign(self):
        waves = synthetic()
        waves["xchan1.out"], waves["xchan2.out"] = waves["xchan2.out"], waves["xchan1.out"]
        parts = coupling.read_events(waves, "xchan2", "xchan1", CF)
        self.assertAlmostEqual(parts["base"], CF * BASE, delta=1e-21)
        parts = coupling.read_events(synthetic(), "xchan2", "xchan1", CF)
        self.assertAlmostEqual(parts["base"], -CF * BASE, delta=1e-21)
        self.assertAlmostEqual(parts["fold_per_bit"], -CF * PER_BIT, delta=1e-21)

    def test_missing_vector(self):
        print("coupling test: broken runs raise")
        with self.assertRaises(BenchError):
            coupling.read_events(synthetic(drop="xchan1.fold"), "xchan1", "xchan2", CF)

    def test_garbled(self):
        waves = synthetic()
        waves["xchan1.out"][3000] = math.nan
        with self.assertRaises(BenchError):
            coupling.read_events(waves, "xchan1", "xchan2", CF)
        with self.assertRaises(BenchError):
            coupling.read_events(synthetic(), "xchan1", "xchan2", 0.0)

    def test_copies_disagree(self):
        with self.assertRaises(BenchError):
            coupling.read_events(synthetic(package_fold_shift=5e-9), "xchan1", "xchan2", CF)

    def test_missing_fold(self):
        waves = synthetic()
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.fold"] = [0.0 if t > FOLDS[3] - 5e-9 else v for t, v in zip(waves["time"],
                                                                                   waves[f"{copy}.fold"])]
        with self.assertRaises(BenchError):
            coupling.read_events(waves, "xchan1", "xchan2", CF)

    def test_no_fold(self):
        waves = synthetic()
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.fold"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            coupling.read_events(waves, "xchan1", "xchan2", CF)

    def test_no_capture(self):
        waves = synthetic()
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.capture"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            coupling.read_events(waves, "xchan1", "xchan2", CF)

    def test_fold_in_readout(self):
        waves = synthetic()
        early = SLOW_EDGES[14] + 10e-9
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.fold"] = [HIGH if early <= t < early + 15e-9 else v
                                     for t, v in zip(waves["time"], waves[f"{copy}.fold"])]
        with self.assertRaises(BenchError):
            coupling.read_events(waves, "xchan1", "xchan2", CF)


if __name__ == "__main__":
    unittest.main()
