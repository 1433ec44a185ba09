import unittest

import numpy as np

from measure import records, supply


class Supply(unittest.TestCase):
    def test_mean_of_a_sawtooth_over_whole_periods(self):
        time = np.linspace(0, 5e-6, 50001)
        power = 0.4e-3 + 0.2e-3 * ((time % 1e-6) / 1e-6)
        self.assertAlmostEqual(supply.analyse({"time": time, "p": power}, "p", 1e-6, 4e-6), 0.5e-3, delta=1e-8)

    def test_the_window_decides_which_half_counts(self):
        time = np.linspace(0, 2e-6, 20001)
        current = np.where(time < 1e-6, 2e-6, 0.5e-6)
        table = {"time": time, "i": current}
        self.assertAlmostEqual(supply.analyse(table, "i", 0.1e-6, 0.9e-6), 2e-6, delta=1e-12)
        self.assertAlmostEqual(supply.analyse(table, "i", 1.1e-6, 1.9e-6), 0.5e-6, delta=1e-12)

    def test_window_outside_the_record_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(records.RecordError):
            supply.analyse({"time": time, "p": time}, "p", 0.5e-6, 2e-6)

    def test_missing_column_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(records.RecordError):
            supply.analyse({"time": time}, "p", 0, 1e-6)


if __name__ == "__main__":
    unittest.main()
