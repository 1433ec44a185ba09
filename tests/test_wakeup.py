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

    def test_outputs_are_read_at_the_end_of_pb(self):
        # 20 mV on H0 while PA is high only: the end of PB never sees it, the end of PA would
        clean = wakeup.analyse(record(), ENABLE, AMPLITUDE)
        table = record()
        table["h0"] = table["h0"] + 0.02 * (table["pa"] > 0.9)
        marked = wakeup.analyse(table, ENABLE, AMPLITUDE)
        self.assertAlmostEqual(marked["final_cm_v"], clean["final_cm_v"], delta=1e-6)
        self.assertAlmostEqual(marked["final_gain_db"], clean["final_gain_db"], delta=1e-6)


def mode_record(c_r_first, c_r_then, change=20.5e-6, length=32.5e-6):
    time, h, pa = synthetic.rotor(synthetic.tones([("centre", 1e6, AMPLITUDE)]), length, start=RELEASE, c_h=9e-12, c_r=c_r_first,
                                  narrow_at=change, c_r_narrow=c_r_then)
    return {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": pa}


def updates_to_settle(ratio, alpha):
    """Updates until |1 + (ratio - 1) alpha^n| stays within 1 dB of 1, for a gain that starts at 'ratio'
    of its final value."""
    count = 0
    while not 10 ** (-1 / 20) <= abs(1 + (ratio - 1) * alpha ** count) <= 10 ** (1 / 20):
        count += 1
    return count


class Modes(unittest.TestCase):
    CHANGE = 20.5e-6

    @classmethod
    def setUpClass(cls):
        cls.figures = wakeup.modes(mode_record(1.5e-12, 1e-12), mode_record(1e-12, 1.5e-12, length=30.5e-6), ENABLE, cls.CHANGE, AMPLITUDE)
        cls.step = 20 * math.log10(synthetic.ideal_gain(c_r=1e-12) / synthetic.ideal_gain(c_r=1.5e-12))

    def test_gain_steps_by_the_ratio_of_the_modes_both_ways(self):
        self.assertAlmostEqual(self.figures["to_narrow_step_db"], self.step, delta=0.1)
        self.assertAlmostEqual(self.figures["to_wide_step_db"], -self.step, delta=0.1)

    def test_each_change_settles_as_its_new_pole_says(self):
        ratio = 10 ** (-self.step / 20)
        narrow_updates = updates_to_settle(ratio, 0.9)
        wide_updates = updates_to_settle(1 / ratio, 9 / 10.5)
        # from tmode to the update boundary, then one update per sample
        self.assertAlmostEqual(self.figures["to_narrow_us"], narrow_updates * 0.25, delta=0.3)
        self.assertAlmostEqual(self.figures["to_wide_us"], wide_updates * 0.25, delta=0.3)
        self.assertGreater(self.figures["to_narrow_us"], self.figures["to_wide_us"])

    def test_narrow_wake_up_is_slower_with_its_slower_pole(self):
        self.assertGreater(self.figures["narrow_gain_settle_us"], self.figures["gain_settle_us"] + 0.5)
        self.assertAlmostEqual(self.figures["narrow_final_gain_db"] - self.figures["final_gain_db"], self.step, delta=0.05)
        self.assertLess(self.figures["mode_drift_mv"], 0.1)

    def test_change_after_the_record_ends_fails(self):
        with self.assertRaises(records.RecordError):
            wakeup.modes(mode_record(1.5e-12, 1e-12), mode_record(1e-12, 1.5e-12), ENABLE, 40e-6, AMPLITUDE)


def node_table(vcmi_from=1.8, settle=0.2e-6, release=2.19e-6, length=12e-6, dip=0.0):
    """PRE released 'release' after EN, VCMI settling exponentially from vcmi_from to 0.7 V after EN,
    and one transconductor node that dips by 'dip' at 1 us after EN."""
    time = np.linspace(0, length, 12001)
    after = np.maximum(time - ENABLE, 0)
    vcmi = np.where(time < ENABLE, vcmi_from, 0.7 + (vcmi_from - 0.7) * np.exp(-after / settle))
    pre = np.where(time < ENABLE + release, 1.8, 0.0)
    node = 0.2 - dip * np.exp(-((after - 1e-6) / 0.05e-6) ** 2)
    return {"time": time, "pre": pre, "in_vcmi": vcmi, "in_ip": vcmi, "node_gmi_sn": node, "node_gmi_sp": np.full_like(time, 1.2)}


class Nodes(unittest.TestCase):
    def test_vcmi_settles_as_its_time_constant_says(self):
        figures = wakeup.nodes(node_table(), ENABLE, 1.8)
        expected = 0.2 * math.log(1.1 / 0.01)
        self.assertAlmostEqual(figures["vcmi_settle_us"], expected, delta=0.002)
        self.assertAlmostEqual(figures["pre_release_us"], 2.19, delta=0.002)
        self.assertAlmostEqual(figures["vcmi_lead_us"], 2.19 - expected, delta=0.003)

    def test_vcmi_from_either_side(self):
        above = wakeup.nodes(node_table(vcmi_from=1.8), ENABLE, 1.8)
        below = wakeup.nodes(node_table(vcmi_from=-0.4), ENABLE, 1.8)
        self.assertAlmostEqual(above["vcmi_settle_us"], below["vcmi_settle_us"], delta=0.002)
        self.assertAlmostEqual(below["node_low_mv"], -400, delta=0.5)
        self.assertAlmostEqual(above["vcmi_low_v"], 0.7, delta=1e-3)

    def test_late_vcmi_leads_by_a_negative_time(self):
        figures = wakeup.nodes(node_table(settle=1e-6), ENABLE, 1.8)
        self.assertLess(figures["vcmi_lead_us"], 0)

    def test_node_dip_and_supply(self):
        figures = wakeup.nodes(node_table(dip=0.26), ENABLE, 1.8)
        self.assertAlmostEqual(figures["node_low_mv"], -60, delta=0.5)
        self.assertAlmostEqual(figures["node_high_mv"], 0, delta=1e-6)
        self.assertAlmostEqual(wakeup.nodes(node_table(), ENABLE, 1.62)["node_high_mv"], 180, delta=1e-6)

    def test_pre_never_released_fails(self):
        table = node_table()
        table["pre"] = np.full_like(table["time"], 1.8)
        with self.assertRaises(records.RecordError):
            wakeup.nodes(table, ENABLE, 1.8)


if __name__ == "__main__":
    unittest.main()
