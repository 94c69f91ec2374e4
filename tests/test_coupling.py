"""Tests of the coupling bench's arithmetic"""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coupling  # noqa: E402
from channel_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CF = 100e-15
HIGH = 1.2

# known parts of the synthetic run, in volts at the integrator output
PERIOD = 2e-6
BASE = 110e-6
END = 70e-6
FIXED = -40e-6
PER_BIT = 15e-6
FAST_EDGES = [20e-9 + 6e-9 * k for k in range(60)]
T_REFERENCE_STOP = 380e-9
SLOW_EDGES = [424e-9 + 50e-9 * k for k in range(40)]
T_HOLD, T_CAPTURE, T_RELEASE = 130e-9, 139e-9, 262e-9
LAST_FAST_GCLK = FAST_EDGES[46]
FOLDS = [SLOW_EDGES[5 + 2 * i] + 4e-9 + 0.4e-9 * i for i in range(12)]
FOLD_WIDTH = 24e-9
PULSES = [start - 4e-9 for start in FOLDS]
T_OFF = SLOW_EDGES[30] + 35e-9
T_END_HOLD = SLOW_EDGES[33] + 12e-9


def high_between(moment, starts, width):
    return any(start <= moment < start + width for start in starts)


def synthetic(active_fold_shift=0.0, drop=None, release=T_RELEASE):
    """Waveforms of both copies with known steps in the active copy's output (xchan1)."""
    steps = [(edge + 2e-9, PERIOD) for edge in SLOW_EDGES]
    steps += [(200e-9, BASE), (T_OFF + 60e-9, END)]
    steps += [(start + 10e-9, FIXED + PER_BIT * coupling.toggles(k)) for k, start in enumerate(FOLDS, start=1)]
    time = [k * 0.25e-9 for k in range(int(2.6e-6 / 0.25e-9) + 1)]
    waves = {"time": time, "vddd_pin": [HIGH] * len(time)}
    waves["clk_src"] = [HIGH if high_between(t, FAST_EDGES, 3e-9) or high_between(t, SLOW_EDGES, 25e-9) else 0.0
                        for t in time]
    for copy, shift in (("xchan1", active_fold_shift), ("xchan2", 0.0)):
        holds = [(T_HOLD, release)] + ([(T_END_HOLD, 2.6e-6)] if copy == "xchan1" else [])
        waves[f"{copy}.hold"] = [HIGH if any(a <= t < b for a, b in holds) else 0.0 for t in time]
        captures = [(T_CAPTURE, release)] + ([(T_END_HOLD + 9e-9, 2.6e-6)] if copy == "xchan1" else [])
        waves[f"{copy}.capture"] = [HIGH if any(a <= t < b for a, b in captures) else 0.0 for t in time]
        waves[f"{copy}.fold"] = [HIGH if high_between(t, [start + shift for start in FOLDS], FOLD_WIDTH) else 0.0
                                 for t in time]
        gclk = [edge for edge in FAST_EDGES if edge <= LAST_FAST_GCLK]
        if copy == "xchan1":
            gclk += [edge for edge in SLOW_EDGES if edge > T_OFF + 100e-9]
        waves[f"{copy}.xlogic.gclk"] = [HIGH if high_between(t, gclk, 3e-9) else 0.0 for t in time]
    waves["xchan2.out"] = [0.5] * len(time)
    waves["xchan1.out"] = [0.5 + sum(size for moment, size in steps if moment <= t) for t in time]
    if drop:
        del waves[drop]
    return waves


def read(waves, active="xchan1", reference="xchan2", cf=CF):
    return coupling.read_events(waves, active, reference, cf, T_REFERENCE_STOP, T_OFF, PULSES)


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
    PARTS = {"base": 3.0, "fold_fixed": -1.0, "fold_per_bit": 0.25, "fold_residual": 0.02, "fold_count": 16,
             "period": 0.01, "period_error": 0.0, "end_request": 0.5}

    def test_window(self):
        print("coupling test: window sum and its uncertainty")
        # eight folds toggle 15 bits in all
        total, uncertainty = coupling.window_sum(self.PARTS, 8, 99)
        self.assertAlmostEqual(total, 3.0 - 8.0 + 0.25 * 15 + 0.99 + 0.5)
        self.assertAlmostEqual(uncertainty, 8 * 0.02 / 4)
        total, uncertainty = coupling.window_sum(dict(self.PARTS, period_error=0.001), 0, 100)
        self.assertAlmostEqual(total, 3.0 + 1.0 + 0.5)
        self.assertAlmostEqual(uncertainty, 0.1)

    def test_upper_estimate(self):
        self.assertAlmostEqual(coupling.upper_estimate(-0.03, 0.01), 0.05)
        self.assertAlmostEqual(coupling.upper_estimate(0.03, 0.004), 0.038)
        for total, uncertainty in ((math.nan, 0.01), (0.01, -0.001), (0.01, math.inf)):
            with self.assertRaises(BenchError):
                coupling.upper_estimate(total, uncertainty)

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


class Phases(unittest.TestCase):
    def test_quantiles(self):
        print("coupling test: fold phases of a window")
        # a fold every 55 ns from 1.6618 us slips 5 ns a period over the whole period
        ends = [1661.8e-9 + 55e-9 * k for k in range(73)]
        phases = coupling.fold_phases(ends, count=10)
        self.assertEqual(phases, sorted(phases))
        self.assertTrue(all(0 <= p < 50e-9 for p in phases))
        self.assertLess(phases[0], 5e-9)
        self.assertGreater(phases[-1], 45e-9)
        # a fold every 50.02 ns stays near one phase
        ends = [1655.2e-9 + 50.02e-9 * k for k in range(80)]
        phases = coupling.fold_phases(ends, count=4)
        self.assertTrue(all(35.2e-9 < p < 36.8e-9 for p in phases))

    def test_too_few_folds(self):
        with self.assertRaises(BenchError):
            coupling.fold_phases([1.0e-6 + 50e-9 * k for k in range(5)], count=12)
        with self.assertRaises(BenchError):
            coupling.fold_phases([math.nan] * 12, count=12)

    def test_pulse_times(self):
        print("coupling test: pulse times")
        phases = [10e-9, 20e-9, 30e-9, 40e-9]
        times = coupling.pulse_times(phases, 27e-9, 424e-9, 650e-9)
        self.assertGreaterEqual(times[0], 650e-9)
        for time, phase in zip(times, phases):
            self.assertAlmostEqual((time + 27e-9 - 424e-9) % 50e-9, phase, delta=1e-15)
        self.assertEqual([round(b * 1e10) for b in times], [6570, 7670, 9270, 10370])
        # a fold that ends just after a sample needs a third period before the next one
        times = coupling.pulse_times([28e-9, 29e-9, 30e-9, 31e-9], 32e-9, 424e-9, 650e-9)
        self.assertAlmostEqual(times[1] - times[0], 151e-9, delta=1e-15)
        with self.assertRaises(BenchError):
            coupling.pulse_times(list(reversed(phases)), 27e-9, 424e-9, 650e-9)
        with self.assertRaises(BenchError):
            coupling.pulse_times(phases, 80e-9, 424e-9, 650e-9)
        with self.assertRaises(BenchError):
            coupling.pulse_times([10e-9, 60e-9, 70e-9, 80e-9], 27e-9, 424e-9, 650e-9)


class PulseLines(unittest.TestCase):
    def test_charge(self):
        print("coupling test: charge of each pulse")
        lines = coupling.pulse_lines([600e-9, 700e-9], 15e-15, 25e-15).splitlines()[1:]
        self.assertEqual(len(lines), 4)
        for line, charge in zip(lines, (15e-15, 15e-15, 25e-15, 25e-15)):
            words = line.split("pulse(")[1].rstrip(")").split()
            amplitude, rise, fall, width = float(words[1]), 0.2e-9, 0.2e-9, float(words[5])
            self.assertEqual(words[3:5], ["0.2n", "0.2n"])
            self.assertAlmostEqual(amplitude * (width + (rise + fall) / 2), charge, delta=charge * 1e-5)


class Reference(unittest.TestCase):
    def test_pin_loads(self):
        print("coupling test: the reference copy's fold load")
        load, pins = coupling.pin_loads("fold", CASES / "coupling_logic.spice", CASES / "coupling_cells.spice",
                                        CASES / "coupling_cells.lib")
        self.assertEqual(pins, 4)
        self.assertAlmostEqual(load, 9e-15, delta=1e-20)
        with self.assertRaises(BenchError):
            coupling.pin_loads("nowhere", CASES / "coupling_logic.spice", CASES / "coupling_cells.spice",
                               CASES / "coupling_cells.lib")

    def test_garbled_library(self):
        with self.assertRaises(BenchError):
            coupling.pin_loads("fold", CASES / "coupling_logic.spice", CASES / "coupling_cells.spice",
                               CASES / "residue_curve_garbled.txt")


class Events(unittest.TestCase):
    def test_known_parts(self):
        print("coupling test: events of a synthetic run")
        parts = read(synthetic())
        self.assertAlmostEqual(parts["period"], CF * PERIOD, delta=1e-22)
        self.assertAlmostEqual(parts["base"], CF * BASE, delta=1e-21)
        self.assertAlmostEqual(parts["end_request"], CF * END, delta=1e-21)
        self.assertAlmostEqual(parts["fold_fixed"], CF * FIXED, delta=1e-21)
        self.assertAlmostEqual(parts["fold_per_bit"], CF * PER_BIT, delta=1e-21)
        self.assertEqual(parts["fold_bits"], [1, 2, 1, 3, 1, 2, 1, 4, 1, 2, 1, 3])
        self.assertEqual(parts["fold_count"], 12)
        for k, phase in enumerate(parts["fold_phases"]):
            self.assertAlmostEqual(phase, 28e-9 + 0.4e-9 * k, delta=0.3e-9)

    def test_swapped_copies(self):
        waves = synthetic()
        renamed = {key.replace("xchan1", "xchanA").replace("xchan2", "xchan1").replace("xchanA", "xchan2"): value
                   for key, value in waves.items()}
        parts = read(renamed, "xchan2", "xchan1")
        self.assertAlmostEqual(parts["fold_per_bit"], CF * PER_BIT, delta=1e-21)
        waves["xchan1.out"], waves["xchan2.out"] = waves["xchan2.out"], waves["xchan1.out"]
        parts = read(waves)
        self.assertAlmostEqual(parts["fold_per_bit"], -CF * PER_BIT, delta=1e-21)
        self.assertAlmostEqual(parts["fold_fixed"], -CF * FIXED, delta=1e-21)
        self.assertAlmostEqual(parts["end_request"], -CF * END, delta=1e-21)

    def test_missing_vector(self):
        print("coupling test: broken runs raise")
        with self.assertRaises(BenchError):
            read(synthetic(drop="xchan1.fold"))

    def test_garbled(self):
        waves = synthetic()
        waves["xchan1.out"][3000] = math.nan
        with self.assertRaises(BenchError):
            read(waves)
        with self.assertRaises(BenchError):
            read(synthetic(), cf=0.0)

    def test_copies_disagree(self):
        with self.assertRaises(BenchError):
            read(synthetic(active_fold_shift=5e-9))

    def test_readout_after_the_reference_stops(self):
        with self.assertRaises(BenchError):
            read(synthetic(release=T_REFERENCE_STOP - 5e-9))

    def test_no_fold(self):
        waves = synthetic()
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.fold"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            read(waves)

    def test_no_end_capture(self):
        waves = synthetic()
        waves["xchan1.hold"] = waves["xchan2.hold"]
        with self.assertRaises(BenchError):
            read(waves)

    def test_fold_in_readout(self):
        waves = synthetic()
        early = 240e-9
        for copy in ("xchan1", "xchan2"):
            waves[f"{copy}.fold"] = [HIGH if early <= t < early + 15e-9 else v
                                     for t, v in zip(waves["time"], waves[f"{copy}.fold"])]
        with self.assertRaises(BenchError):
            read(waves)


if __name__ == "__main__":
    unittest.main()
