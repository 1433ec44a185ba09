import unittest

import numpy as np

from measure import plan, records, testmode
from tests import synthetic

LEVEL = 5e-3
AMPLITUDE = 5e-3
PART = 12e-6
ENDS = (PART, 2 * PART, 3 * PART)


def record(buffer_gain=1.0, shift=0.65, level=LEVEL, order=("plus", "minus", "tone"), c_r=1.5e-12, part=PART):
    """Three parts as the deck runs them, by default test mode at +level, test mode at -level, a
    normal-mode tone. Each part comes from a rotor that has run in its part's mode throughout."""
    def inputs(t):
        kind = order[min(int(t / part), 2)]
        if kind == "tone":
            return AMPLITUDE * np.cos(2 * np.pi * 1e6 * t), AMPLITUDE * np.sin(2 * np.pi * 1e6 * t)
        return (level, level) if kind == "plus" else (-level, -level)

    held = synthetic.rotor(inputs, 3 * part, test=True, c_h=9e-12, c_r=c_r)
    turning = synthetic.rotor(inputs, 3 * part, test=False, c_h=9e-12, c_r=c_r)
    time = turning[0]
    h_test = np.array([np.interp(time, held[0], row) for row in held[1]])
    tone = np.array([order[min(int(t / part), 2)] == "tone" for t in time])
    h = np.where(tone, turning[1], h_test)
    return {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": turning[2],
            "toutp": shift + buffer_gain * (h[0] - synthetic.VCM), "toutn": shift + buffer_gain * (h[2] - synthetic.VCM)}


NARROW_PART = 16e-6


def both_modes(narrow_c_r=1e-12, wide_c_r=1.5e-12):
    """The deck's six parts: the narrow mode's +level, -level and tone, then the wide mode's tone,
    -level and +level, each mode from its own rotor. The narrow parts are longer, as in the deck,
    for the narrow mode's slower pole."""
    narrow = record(c_r=narrow_c_r, part=NARROW_PART)
    wide = record(order=("tone", "minus", "plus"), c_r=wide_c_r)
    first = narrow["time"] < 3 * NARROW_PART
    return {name: np.concatenate([narrow[name][first], wide[name] + (3 * NARROW_PART if name == "time" else 0)]) for name in narrow}


BOTH_ENDS = [NARROW_PART * part for part in (1, 2, 3)] + [3 * NARROW_PART + PART * part for part in (1, 2, 3)]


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

    def test_narrow_correction_is_its_rounded_design_value(self):
        self.assertAlmostEqual(plan.TEST_CORRECTION_NARROW_DB, plan.test_correction_db(plan.ALPHA_NARROW), delta=0.005)
        self.assertLess(plan.TEST_CORRECTION_NARROW_DB, plan.TEST_CORRECTION_DB - 0.1)

    def test_both_modes_predict_their_own_centre_gain(self):
        figures = testmode.analyse_modes(both_modes(), BOTH_ENDS, LEVEL, AMPLITUDE)
        self.assertAlmostEqual(figures["predict_error_db"], 0.0, delta=0.03)
        self.assertAlmostEqual(figures["narrow_predict_error_db"], 0.0, delta=0.03)
        self.assertAlmostEqual(figures["narrow_centre_gain_db"], 20 * np.log10(synthetic.ideal_gain(c_r=1e-12)), delta=0.05)
        self.assertAlmostEqual(figures["centre_gain_db"], 20 * np.log10(synthetic.ideal_gain()), delta=0.05)
        self.assertEqual(figures["narrow_correction_db"], plan.TEST_CORRECTION_NARROW_DB)

    def test_modes_read_in_the_wrong_order_are_caught(self):
        # The wide mode's parts taken for the narrow one: each gain is read against the other's
        swapped = testmode.analyse_modes(both_modes(), BOTH_ENDS[3:][::-1] + BOTH_ENDS[:3][::-1], LEVEL, AMPLITUDE)
        self.assertGreater(abs(swapped["narrow_centre_gain_db"] - swapped["centre_gain_db"]), 3)
        self.assertLess(swapped["narrow_centre_gain_db"], swapped["centre_gain_db"])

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
