import unittest

import numpy as np

from measure import plan, records, testmode
from tests import synthetic

LEVEL = 5e-3
AMPLITUDE = 5e-3
PART = 12e-6
ENDS = (PART, 2 * PART, 3 * PART)


def record(buffer_gain=1.0, shift=0.65, level=LEVEL):
    """Three parts as the deck runs them: test mode at +level, test mode at -level, a normal-mode tone."""
    def inputs(t):
        if t < PART:
            return level, level
        if t < 2 * PART:
            return -level, -level
        return AMPLITUDE * np.cos(2 * np.pi * 1e6 * t), AMPLITUDE * np.sin(2 * np.pi * 1e6 * t)

    held = synthetic.rotor(inputs, 2 * PART, test=True, c_h=9e-12, c_r=1.5e-12)
    turning = synthetic.rotor(inputs, 3 * PART, test=False, c_h=9e-12, c_r=1.5e-12)
    time = turning[0]
    keep = held[0] < 2 * PART
    h_test = np.array([np.interp(time, held[0][keep], row[keep]) for row in held[1]])
    h = np.where(time < 2 * PART, h_test, turning[1])
    return {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": turning[2],
            "toutp": shift + buffer_gain * (h[0] - synthetic.VCM), "toutn": shift + buffer_gain * (h[2] - synthetic.VCM)}


class Testmode(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plain = record()

    def test_correction_is_the_rounded_design_value(self):
        self.assertAlmostEqual(plan.TEST_CORRECTION_DB, plan.test_correction_db(), delta=0.005)
        self.assertAlmostEqual(plan.test_correction_db(0.85), -0.91 + 0.70, delta=0.02)

    def test_ideal_rotor_predicts_the_centre_gain(self):
        figures = testmode.analyse(self.plain, ENDS, LEVEL, AMPLITUDE)
        self.assertAlmostEqual(figures["predict_error_db"], 0.0, delta=0.03)
        self.assertAlmostEqual(figures["centre_gain_db"], 20 * np.log10(synthetic.ideal_gain()), delta=0.05)

    def test_buffer_gain_shows_in_the_error(self):
        figures = testmode.analyse(record(buffer_gain=0.5), ENDS, LEVEL, AMPLITUDE)
        self.assertAlmostEqual(figures["predict_error_db"], -6.02, delta=0.03)

    def test_end_of_pb_reading_would_be_caught(self):
        # A reading taken at the end of PB is 0.67 dB above the mean over whole updates
        table = self.plain
        mean = testmode.reading(table, 4, ENDS[0]) - testmode.reading(table, 4, ENDS[1])
        difference = table["toutp"] - table["toutn"]
        ends = testmode.sampling.pb_ends(table["time"], table["pa"])
        lead = testmode.sampling.LEAD
        plus = testmode.sampling.sample(table["time"], difference, ends[ends + lead <= ENDS[0]][-4:]).mean()
        minus = testmode.sampling.sample(table["time"], difference, ends[ends + lead <= ENDS[1]][-4:]).mean()
        self.assertAlmostEqual(20 * np.log10((plus - minus) / mean), -20 * np.log10(plan.sawtooth_mean(9 / 10.5)), delta=0.03)

    def test_swapped_levels_fail(self):
        with self.assertRaises(records.RecordError):
            testmode.analyse(record(level=-LEVEL), ENDS, LEVEL, AMPLITUDE)

    def test_record_without_phases_fails(self):
        table = dict(self.plain, pa=self.plain["pa"] * 0)
        with self.assertRaises(records.RecordError):
            testmode.reading(table, 4, ENDS[0])

    def test_window_before_the_record_fails(self):
        with self.assertRaises(records.RecordError):
            testmode.reading(self.plain, 4, 1e-6)


if __name__ == "__main__":
    unittest.main()
