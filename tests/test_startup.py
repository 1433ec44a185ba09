import math
import unittest

import numpy as np

from measure import records, startup

FINAL = 1e-6


def exponential(start, tau, length):
    time = np.linspace(0, length, 20001)
    current = np.where(time < start, 0.0, FINAL * (1 - np.exp(-(time - start) / tau)))
    return {"time": time, "ibias": current}


class Startup(unittest.TestCase):
    def test_exponential_settles_in_three_time_constants(self):
        figures = startup.analyse(FINAL, exponential(1e-6, 1e-6, 20e-6), exponential(50e-6, 1e-6, 120e-6), 1e-6, 100e-6, 0.1e-6)
        self.assertAlmostEqual(figures["en_settle_us"], math.log(20), delta=0.01)
        self.assertEqual(figures["ramp_settle_us"], 0.0)
        self.assertAlmostEqual(figures["bias_settle_us"], math.log(20), delta=0.01)

    def test_worst_of_both_either_way(self):
        slow, fast = exponential(1e-6, 2e-6, 20e-6), exponential(1e-6, 0.5e-6, 20e-6)
        ramp_slow = exponential(100e-6, 2e-6, 120e-6)
        ramp_fast = exponential(100e-6, 0.5e-6, 120e-6)
        one = startup.analyse(FINAL, slow, ramp_fast, 1e-6, 100e-6, 0.1e-6)
        two = startup.analyse(FINAL, fast, ramp_slow, 1e-6, 100e-6, 0.1e-6)
        self.assertAlmostEqual(one["bias_settle_us"], 2 * math.log(20), delta=0.02)
        self.assertAlmostEqual(two["bias_settle_us"], 2 * math.log(20), delta=0.02)

    def test_bias_that_never_starts_fails_its_row(self):
        dead = {"time": np.linspace(0, 20e-6, 101), "ibias": np.zeros(101)}
        ramp = {"time": np.linspace(0, 120e-6, 101), "ibias": np.zeros(101)}
        figures = startup.analyse(1e-12, dead, ramp, 1e-6, 100e-6, 0.1e-6)
        self.assertGreater(figures["bias_settle_us"], 10)

    def test_reference_outside_the_record_fails(self):
        with self.assertRaises(records.RecordError):
            startup.settle([0, 1e-6], [0, 1], 1, 5e-6)


if __name__ == "__main__":
    unittest.main()
