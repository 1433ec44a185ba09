import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import records, startup

FINAL = 1e-6
ENABLE, RAMP, SLOW = 1e-6, 100e-6, 100e-3


def exponential(start, tau, length, points=20001):
    # fine steps from 10 us before the start, as the simulator takes them where the current moves
    time = np.union1d(np.linspace(0, length, points), np.linspace(max(0.0, start - 10e-6), length, points))
    current = FINAL * (1 - np.exp(-np.maximum(time - start, 0.0) / tau))
    return {"time": time, "ibias": current}


def cases(enable, ramp, slow):
    return {"en": (enable, ENABLE), "ramp": (ramp, RAMP), "slow_ramp": (slow, SLOW)}


def settled_early():
    return exponential(50e-3, 1e-6, SLOW + 100e-6)


def write(table, path):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(len(table[names[0]]))]
    path.write_text("\n".join(lines) + "\n")


class Startup(unittest.TestCase):
    def test_exponential_settles_in_three_time_constants(self):
        figures = startup.analyse(FINAL, cases(exponential(1e-6, 1e-6, 20e-6), exponential(50e-6, 1e-6, 120e-6),
                                               settled_early()), 0.1e-6)
        self.assertAlmostEqual(figures["en_settle_us"], math.log(20), delta=0.01)
        self.assertEqual(figures["ramp_settle_us"], 0.0)
        self.assertEqual(figures["slow_ramp_settle_us"], 0.0)
        self.assertAlmostEqual(figures["bias_settle_us"], math.log(20), delta=0.01)
        self.assertAlmostEqual(figures["ibias_final_ua"], 1.0, delta=1e-9)

    def test_slow_ramp_that_starts_late(self):
        # The bias wakes 40 us after the slow ramp ends, then settles with a 2 us time constant
        late = exponential(SLOW + 40e-6, 2e-6, SLOW + 100e-6)
        figures = startup.analyse(FINAL, cases(exponential(1e-6, 0.5e-6, 20e-6), exponential(50e-6, 1e-6, 120e-6),
                                               late), 0.1e-6)
        self.assertAlmostEqual(figures["slow_ramp_settle_us"], 40 + 2 * math.log(20), delta=0.05)
        self.assertAlmostEqual(figures["bias_settle_us"], 40 + 2 * math.log(20), delta=0.05)

    def test_worst_of_both_either_way(self):
        slow, fast = exponential(1e-6, 2e-6, 20e-6), exponential(1e-6, 0.5e-6, 20e-6)
        ramp_slow = exponential(100e-6, 2e-6, 120e-6)
        ramp_fast = exponential(100e-6, 0.5e-6, 120e-6)
        one = startup.analyse(FINAL, cases(slow, ramp_fast, settled_early()), 0.1e-6)
        two = startup.analyse(FINAL, cases(fast, ramp_slow, settled_early()), 0.1e-6)
        self.assertAlmostEqual(one["bias_settle_us"], 2 * math.log(20), delta=0.02)
        self.assertAlmostEqual(two["bias_settle_us"], 2 * math.log(20), delta=0.02)

    def test_worst_of_slow_ramp_and_enable_either_way(self):
        enable_slow, enable_fast = exponential(1e-6, 3e-6, 20e-6), exponential(1e-6, 0.5e-6, 20e-6)
        slow_late = exponential(SLOW + 5e-6, 1e-6, SLOW + 100e-6)
        ramp = exponential(50e-6, 1e-6, 120e-6)
        one = startup.analyse(FINAL, cases(enable_slow, ramp, settled_early()), 0.1e-6)
        two = startup.analyse(FINAL, cases(enable_fast, ramp, slow_late), 0.1e-6)
        self.assertAlmostEqual(one["bias_settle_us"], 3 * math.log(20), delta=0.03)
        self.assertAlmostEqual(two["bias_settle_us"], 5 + math.log(20), delta=0.05)
        self.assertAlmostEqual(two["en_settle_us"], 0.5 * math.log(20), delta=0.01)

    def test_bias_that_never_starts_fails_its_row(self):
        dead = {"time": np.linspace(0, 20e-6, 101), "ibias": np.zeros(101)}
        ramp = {"time": np.linspace(0, 120e-6, 101), "ibias": np.zeros(101)}
        slow = {"time": np.linspace(0, SLOW + 100e-6, 101), "ibias": np.zeros(101)}
        figures = startup.analyse(1e-12, cases(dead, ramp, slow), 0.1e-6)
        self.assertGreater(figures["bias_settle_us"], 10)
        self.assertAlmostEqual(figures["slow_ramp_settle_us"], 100, delta=1e-6)

    def test_reference_outside_the_record_fails(self):
        with self.assertRaises(records.RecordError):
            startup.settle([0, 1e-6], [0, 1], 1, 5e-6)
        short = exponential(50e-3, 1e-6, 90e-3)
        with self.assertRaises(records.RecordError):
            startup.analyse(FINAL, cases(exponential(1e-6, 1e-6, 20e-6), exponential(50e-6, 1e-6, 120e-6), short), 0.1e-6)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write({"ibias": [FINAL]}, self.folder / "startup_op.txt")
        write({"enable_at": [ENABLE], "ramp_end": [RAMP], "slow_ramp_end": [SLOW]}, self.folder / "startup_times.txt")
        write(exponential(1e-6, 1e-6, 20e-6, 2001), self.folder / "startup_en.txt")
        write(exponential(50e-6, 1e-6, 120e-6, 2001), self.folder / "startup_ramp.txt")
        write(exponential(SLOW + 5e-6, 1e-6, SLOW + 100e-6), self.folder / "startup_slow_ramp.txt")

    def test_times_come_from_the_deck(self):
        final, runs = startup.load(self.folder)
        self.assertEqual(final, FINAL)
        self.assertEqual({case: since for case, (_, since) in runs.items()}, {"en": ENABLE, "ramp": RAMP, "slow_ramp": SLOW})
        figures = startup.analyse(final, runs, 0.1e-6)
        self.assertAlmostEqual(figures["slow_ramp_settle_us"], 5 + math.log(20), delta=0.02)

    def test_missing_slow_ramp_record_fails(self):
        (self.folder / "startup_slow_ramp.txt").unlink()
        with self.assertRaises(records.RecordError):
            startup.load(self.folder)

    def test_missing_times_fail(self):
        (self.folder / "startup_times.txt").unlink()
        with self.assertRaises(records.RecordError):
            startup.load(self.folder)

    def test_times_without_the_slow_ramp_fail(self):
        write({"enable_at": [ENABLE], "ramp_end": [RAMP]}, self.folder / "startup_times.txt")
        with self.assertRaises(records.RecordError):
            startup.load(self.folder)

    def test_garbled_slow_ramp_record_fails(self):
        (self.folder / "startup_slow_ramp.txt").write_text(" time ibias\n 0 0\n 1e-3 garbage\n")
        with self.assertRaises(records.RecordError):
            startup.load(self.folder)


if __name__ == "__main__":
    unittest.main()
