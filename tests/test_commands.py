"""The measurements' command lines, run as the sign-off tool runs them, on files as the decks write them."""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import filter as bench
from measure import loops, plan, records, testmode, wakeup
from tests import synthetic
from tests.test_loops import two_pole
from tests.test_testmode import BOTH_ENDS, LEVEL, AMPLITUDE
from tests.test_testmode import both_modes as testmode_record
from tests.test_wakeup import ENABLE, mode_record, node_table


def folder():
    place = Path(tempfile.mkdtemp())
    synthetic.run_log(place)
    return place


def loop_file(place, name, dc, second):
    frequency = np.logspace(0, 9, 451)
    gain = two_pole(dc, 1e3, second, frequency)
    synthetic.write(place / f"loop_{name}.txt", {"frequency": frequency, "t": gain.real, "t ": gain.imag})
    text = (place / f"loop_{name}.txt").read_text().split("\n", 1)
    (place / f"loop_{name}.txt").write_text(" frequency t t\n" + text[1])


class Loops(unittest.TestCase):
    def test_the_worst_loop_decides_in_either_order(self):
        place = folder()
        loop_file(place, "fast", 1000, 30e6)
        loop_file(place, "slow", 1000, 1e6)
        fast, _, _ = loops.margin(np.logspace(0, 9, 451), two_pole(1000, 1e3, 30e6, np.logspace(0, 9, 451)))
        slow, _, _ = loops.margin(np.logspace(0, 9, 451), two_pole(1000, 1e3, 1e6, np.logspace(0, 9, 451)))
        self.assertGreater(fast - slow, 20)
        for order in (("fast", "slow"), ("slow", "fast")):
            code, figures = synthetic.measure("loops", place, "--loop", order[0], "--loop", order[1])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["phase_margin_deg"], slow, delta=1e-3)
            self.assertAlmostEqual(figures["pm_fast"], fast, delta=1e-3)

    def test_missing_loop_fails(self):
        place = folder()
        loop_file(place, "fast", 1000, 30e6)
        code, _ = synthetic.measure("loops", place, "--loop", "fast", "--loop", "absent")
        self.assertNotEqual(code, 0)


class Supply(unittest.TestCase):
    def setUp(self):
        self.place = folder()
        time = np.linspace(0, 8e-6, 8001)
        synthetic.write(self.place / "power.txt", {"time": time, "p": np.where(time < 4e-6, 0.9e-3, 0.3e-3),
                                                   "ia": np.full_like(time, 70e-6), "id": np.full_like(time, 20e-6)})

    def test_each_column_at_its_own_scale(self):
        code, figures = synthetic.measure("supply", self.place, "--file", "power.txt", "--column", "p=active_mw:1e3",
                                          "--column", "ia=idda_ua:1e6", "--column", "id=iddd_ua:1e6", "--start", "5e-6", "--stop", "7e-6")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["active_mw"], 0.3, delta=1e-6)
        self.assertAlmostEqual(figures["idda_ua"], 70, delta=1e-4)
        self.assertAlmostEqual(figures["iddd_ua"], 20, delta=1e-4)

    def test_the_window_from_the_command_line(self):
        _, early = synthetic.measure("supply", self.place, "--file", "power.txt", "--column", "p=active_mw:1e3",
                                     "--start", "1e-6", "--stop", "3e-6")
        self.assertAlmostEqual(early["active_mw"], 0.9, delta=1e-6)

    def test_garbled_column_fails(self):
        code, _ = synthetic.measure("supply", self.place, "--file", "power.txt", "--column", "p=active_mw",
                                    "--start", "1e-6", "--stop", "3e-6")
        self.assertNotEqual(code, 0)


class Filter(unittest.TestCase):
    """The two-mode record: wide, flipped at 18 us, narrow from 30 us, flipped back at 45 us."""

    TIMING = {"tflip": 18e-6, "tnarrow": 30e-6, "tflip2": 45e-6}

    def place(self):
        place = folder()
        synthetic.filter_record(place / "filter.txt", plan.TONES, flip=18e-6, restore=45e-6, length=60e-6, narrow_at=30e-6)
        return place

    def test_figures_from_the_record_and_the_plan_as_run(self):
        place = self.place()
        synthetic.filter_params(place / "filter_params.txt", plan.TONES, flip=18e-6, narrow=30e-6, restore=45e-6)
        code, figures = synthetic.measure("filter", place)
        self.assertEqual(code, 0)
        expected = bench.analyse_modes(records.read(place / "filter.txt"), self.TIMING)
        for name in ("gain_db", "image_db", "bw_khz", "centre_mhz", "narrow_gain_db", "narrow_image_db", "narrow_bw_khz"):
            self.assertAlmostEqual(figures[name], expected[name], delta=1e-4 * max(1, abs(expected[name])))
        self.assertGreater(figures["narrow_gain_db"], figures["gain_db"] + 2)

    def test_missing_plan_or_mode_timing_fails(self):
        place = self.place()
        code, _ = synthetic.measure("filter", place)
        self.assertNotEqual(code, 0)
        synthetic.filter_params(place / "filter_params.txt", plan.TONES, flip=18e-6)
        code, _ = synthetic.measure("filter", place)
        self.assertNotEqual(code, 0)


class Testmode(unittest.TestCase):
    def place(self, level=LEVEL, amplitude=AMPLITUDE, part=BOTH_ENDS):
        place = folder()
        synthetic.write(place / "testmode.txt", testmode_record())
        ends = "".join(f"e{index} = {end:e}\n" for index, end in enumerate(part, start=1))
        (place / "testmode_params.txt").write_text(f"level = {level:e}\namp = {amplitude:e}\n" + ends)
        return place

    def test_levels_and_parts_as_the_deck_ran_them(self):
        code, figures = synthetic.measure("testmode", self.place())
        self.assertEqual(code, 0)
        expected = testmode.analyse_modes(testmode_record(), BOTH_ENDS, LEVEL, AMPLITUDE)
        for name in ("predict_error_db", "narrow_predict_error_db"):
            self.assertAlmostEqual(figures[name], expected[name], delta=1e-4)

    def test_a_level_twice_as_large_reads_6_db_less(self):
        _, plain = synthetic.measure("testmode", self.place())
        _, doubled = synthetic.measure("testmode", self.place(level=2 * LEVEL))
        _, louder = synthetic.measure("testmode", self.place(amplitude=2 * AMPLITUDE))
        for mode in ("", "narrow_"):
            self.assertAlmostEqual(doubled[f"{mode}test_gain_db"] - plain[f"{mode}test_gain_db"], -6.02, delta=0.01)
            self.assertAlmostEqual(louder[f"{mode}centre_gain_db"] - plain[f"{mode}centre_gain_db"], -6.02, delta=0.01)

    def test_parts_out_of_order_fail(self):
        swapped = list(BOTH_ENDS)
        swapped[1], swapped[2] = swapped[2], swapped[1]
        self.assertNotEqual(synthetic.measure("testmode", self.place(part=swapped))[0], 0)

    def test_missing_or_garbled_parameters_fail(self):
        place = self.place()
        (place / "testmode_params.txt").write_text("level = 5e-3\namp = 5e-3\ne1 = 1.6e-05\n")
        self.assertNotEqual(synthetic.measure("testmode", place)[0], 0)
        (place / "testmode_params.txt").unlink()
        self.assertNotEqual(synthetic.measure("testmode", place)[0], 0)


class Wakeup(unittest.TestCase):
    """Record A wakes wide and goes narrow at 20.5 us; record B wakes narrow and goes wide."""

    CHANGE = 20.5e-6

    def place(self, enable=ENABLE, amplitude=5e-3):
        place = folder()
        synthetic.write(place / "wakeup.txt", mode_record(1.5e-12, 1e-12))
        synthetic.write(place / "wakeup_narrow.txt", mode_record(1e-12, 1.5e-12, length=30.5e-6))
        synthetic.write(place / "wakeup_nodes.txt", node_table())
        (place / "wakeup_params.txt").write_text(f"ten = {enable:e}\ntmode = {self.CHANGE:e}\namp = {amplitude:e}\nvdd = 1.8\n")
        return place

    def test_enable_time_and_amplitude_as_the_deck_ran_them(self):
        code, figures = synthetic.measure("wakeup", self.place())
        self.assertEqual(code, 0)
        expected = wakeup.modes(mode_record(1.5e-12, 1e-12), mode_record(1e-12, 1.5e-12, length=30.5e-6), ENABLE, self.CHANGE, 5e-3)
        for name in ("gain_settle_us", "final_gain_db", "narrow_gain_settle_us", "to_narrow_us", "to_wide_us"):
            self.assertAlmostEqual(figures[name], expected[name], delta=1e-4)
        _, later = synthetic.measure("wakeup", self.place(enable=ENABLE + 0.5e-6))
        self.assertAlmostEqual(later["gain_settle_us"], expected["gain_settle_us"] - 0.5, delta=1e-4)
        _, half = synthetic.measure("wakeup", self.place(amplitude=2.5e-3))
        self.assertAlmostEqual(half["final_gain_db"] - figures["final_gain_db"], 6.02, delta=0.01)

    def test_missing_parameters_or_narrow_record_fail(self):
        place = self.place()
        (place / "wakeup_params.txt").unlink()
        self.assertNotEqual(synthetic.measure("wakeup", place)[0], 0)
        place = self.place()
        (place / "wakeup_narrow.txt").unlink()
        self.assertNotEqual(synthetic.measure("wakeup", place)[0], 0)

    def test_node_figures_and_a_missing_node_record(self):
        code, figures = synthetic.measure("wakeup", self.place())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pre_release_us"], 2.19, delta=0.002)
        self.assertAlmostEqual(figures["node_high_mv"], 0, delta=1e-3)
        place = self.place()
        (place / "wakeup_nodes.txt").unlink()
        self.assertNotEqual(synthetic.measure("wakeup", place)[0], 0)


if __name__ == "__main__":
    unittest.main()
