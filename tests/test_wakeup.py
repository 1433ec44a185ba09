import math
import unittest

import numpy as np

from measure import records, wakeup
from tests import synthetic

ENABLE = 0.1e-6
RELEASE = 2.35e-6
AMPLITUDE = 5e-3


def record(length=30e-6, tail=None):
    time, h, pa = synthetic.rotor(synthetic.tones([("centre", 1e6, AMPLITUDE)]), length, start=RELEASE, c_h=9e-12, c_r=1.5e-12)
    if tail:
        h = h + tail(time)
    return {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": pa}


class Wakeup(unittest.TestCase):
    def test_vcmi_kick_and_final_value(self):
        table = record()
        # A 0.3 V kick at a point of the record that decays with 0.5 us, and a higher level before EN
        time = table["time"]
        kick = time[np.searchsorted(time, 5e-6)]
        table["vcmi"] = 0.7 + 0.3 * np.exp(-np.maximum(time - kick, 0) / 0.5e-6) * (time >= kick)
        table["vcmi"][time < ENABLE] = 1.5
        figures = wakeup.analyse(table, ENABLE, AMPLITUDE)
        self.assertAlmostEqual(figures["vcmi_peak_v"], 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["vcmi_final_v"], 0.7, delta=1e-6)

    def test_gain_settles_as_the_pole_says(self):
        figures = wakeup.analyse(record(), ENABLE, AMPLITUDE)
        alpha = 9 / 10.5
        # Within 1 dB once 1 - alpha^n >= 10^(-1/20); the first sample after release holds n = 1
        updates = math.ceil(math.log(1 - 10 ** (-1 / 20)) / math.log(alpha))
        expected = (RELEASE + updates * 250e-9 - 2e-9 - ENABLE) * 1e6
        self.assertAlmostEqual(figures["gain_settle_us"], expected, delta=0.26)
        self.assertLess(figures["cm_settle_us"], 0.2)

    def test_slow_common_mode_tail_is_not_taken_as_final(self):
        # 40 mV decaying with 10 us: truly within 10 mV only after 13.9 us
        figures = wakeup.analyse(record(tail=lambda t: 0.04 * np.exp(-t / 10e-6)), ENABLE, AMPLITUDE)
        self.assertGreater(figures["cm_settle_us"], 10)

    def test_short_record_with_a_tail_shows_its_drift(self):
        short = wakeup.analyse(record(length=12e-6, tail=lambda t: 0.04 * np.exp(-t / 10e-6)), ENABLE, AMPLITUDE)
        # 40 mV exp(-t/10 us) falls 6 mV between the halves of the 8 to 12 us window
        self.assertAlmostEqual(short["final_drift_mv"], 40 * (np.exp(-0.9) - np.exp(-1.1)), delta=0.3)
        self.assertLess(wakeup.analyse(record(), ENABLE, AMPLITUDE)["final_drift_mv"], 0.1)

    def test_half_the_amplitude_changes_nothing_but_final_gain(self):
        full = wakeup.analyse(record(), ENABLE, AMPLITUDE)
        half = wakeup.analyse(record(), ENABLE, AMPLITUDE * 2)
        self.assertAlmostEqual(full["final_gain_db"] - half["final_gain_db"], 6.02, delta=0.01)
        self.assertEqual(full["gain_settle_us"], half["gain_settle_us"])

    def test_step_in_the_final_window_shows_as_drift(self):
        table = record(tail=lambda t: np.where(t > 27e-6, 0.05, 0.0))
        self.assertGreater(wakeup.analyse(table, ENABLE, AMPLITUDE)["final_drift_mv"], 20)

    def test_never_settled_reads_as_the_whole_record(self):
        table = record()
        table["h0"] = table["h0"] + np.where(table["time"] > 29e-6, 0.5, 0.0)
        figures = wakeup.analyse(table, ENABLE, AMPLITUDE)
        self.assertAlmostEqual(figures["gain_settle_us"], figures["record_us"], delta=1e-6)

    def test_last_excursion_counts_either_way(self):
        times = np.arange(10.0)
        early = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1], bool)
        late = np.array([1, 1, 1, 1, 1, 0, 1, 1, 1, 1], bool)
        self.assertEqual(wakeup.settled_after(times, early), 2)
        self.assertEqual(wakeup.settled_after(times, late), 6)
        self.assertIsNone(wakeup.settled_after(times, ~early))

    def test_rotation_that_never_starts_fails(self):
        table = record()
        table["pa"] = np.zeros_like(table["pa"])
        with self.assertRaises(records.RecordError):
            wakeup.analyse(table, ENABLE, AMPLITUDE)


if __name__ == "__main__":
    unittest.main()
