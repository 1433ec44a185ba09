import math
import unittest

import numpy as np

from measure import loops, records


def two_pole(dc, first, second, frequency):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def exact_margin(dc, first, second):
    """Phase margin of a two-pole loop, by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(dc, first, second, middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(two_pole(dc, first, second, low))), low


class Loops(unittest.TestCase):
    frequency = np.logspace(0, 9, 451)

    def test_two_pole_loop(self):
        for second in (1e6, 3e6, 30e6):
            expected, unity = exact_margin(1000, 1e3, second)
            value, found_unity, dc = loops.margin(self.frequency, two_pole(1000, 1e3, second, self.frequency))
            self.assertAlmostEqual(value, expected, delta=0.5)
            self.assertAlmostEqual(found_unity / unity, 1, delta=0.02)
            self.assertAlmostEqual(dc, 60, delta=0.01)

    def test_positive_feedback_fails(self):
        with self.assertRaises(records.RecordError):
            loops.margin(self.frequency, -two_pole(1000, 1e3, 1e6, self.frequency))

    def test_loop_without_gain_fails(self):
        with self.assertRaises(records.RecordError):
            loops.margin(self.frequency, two_pole(0.5, 1e3, 1e6, self.frequency))

    def test_worst_crossing_counts_either_way(self):
        # |T| falls through 1 at 1 MHz, rises again and falls through 1 once more at 30 MHz
        decades = np.log10(self.frequency)
        magnitude_db = np.interp(decades, [0, 6, 7, 7.5, 9], [40, 0, 6, 0, -20])
        for first, second in ((-90, -150), (-150, -90)):
            phase = np.interp(decades, [0, 6, 7.5, 9], [0, first, second, -180])
            value, unity, _ = loops.margin(self.frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))
            self.assertAlmostEqual(value, 30, delta=0.5)
            self.assertAlmostEqual(np.log10(unity), 6 if first == -150 else 7.5, delta=0.01)


if __name__ == "__main__":
    unittest.main()
