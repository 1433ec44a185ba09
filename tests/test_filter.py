import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import filter as bench
from measure import plan, records, sampling, spectral
from tests import synthetic

ALPHA = 9 / 10.5
FLIP = 18e-6


def true_response(frequency, alpha=ALPHA):
    """The exact pass-band of the ideal rotor: its pole times its integration window."""
    omega = 2 * math.pi * frequency / plan.UPDATE
    return plan.window(alpha, frequency) / abs(1 - alpha * complex(math.cos(math.pi / 2 - omega), math.sin(math.pi / 2 - omega)))


def lone_tone_gain(folder, frequency, c_r=1.5e-12):
    """Gain of the synthetic rotor with the given C_R to one tone alone, fitted where it lands."""
    path = folder / f"lone{frequency:g}_{c_r:g}.txt"
    synthetic.filter_record(path, [("tone", frequency, 2e-3)], flipped=(), c_r=c_r)
    table = records.read(path)
    instants = sampling.pb_ends(table["time"], table["pa"], after=10e-6)
    y, _ = sampling.outputs(table, instants)
    landing = frequency - plan.CENTRE
    found = spectral.fit_tones(instants, y, [landing, 1e6 if landing == 0 else 0.0], plan.UPDATE)
    return abs(found[0]) / 2e-3


class Filter(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        synthetic.filter_record(cls.folder / "plain.txt", plan.TONES)
        # The Q transconductor's output scaled by 0.74: an I/Q error whose mirror is 16.5 dB down
        synthetic.filter_record(cls.folder / "planted.txt", plan.TONES, g=(40e-6, 29.6e-6, 40e-6, 29.6e-6))
        synthetic.filter_record(cls.folder / "reversed.txt", plan.TONES, reverse=True)
        cls.plain = bench.analyse(records.read(cls.folder / "plain.txt"), FLIP)
        grid = np.linspace(0.7e6, 1.3e6, 60001)
        response = np.array([true_response(f) for f in grid])
        cls.true_centre = grid[np.argmax(response)]
        band = grid[response >= response.max() / math.sqrt(2)]
        cls.true_bandwidth = band[-1] - band[0]

    def test_centre_and_bandwidth_of_an_ideal_rotor(self):
        self.assertAlmostEqual(self.plain["centre_mhz"], self.true_centre / 1e6, delta=0.001)
        self.assertAlmostEqual(self.plain["bw_khz"], self.true_bandwidth / 1e3, delta=1.0)

    def test_gain_is_the_centre_gain_formula(self):
        expected = spectral.db(synthetic.ideal_gain(frequency=plan.CENTRE))
        self.assertAlmostEqual(self.plain["gain_db"], expected, delta=0.05)

    def test_image_of_an_ideal_rotor_at_exactly_minus_1_mhz(self):
        # The rotor's own response to lone tones at +1.00, -1.00 and -1.10 MHz; the last lies 0.17 dB away
        lone = {frequency: lone_tone_gain(self.folder, frequency) for frequency in (1e6, -1e6, -1.1e6)}
        expected = spectral.db(lone[1e6] / lone[-1e6])
        self.assertGreater(abs(spectral.db(lone[1e6] / lone[-1.1e6]) - expected), 0.15)
        self.assertAlmostEqual(self.plain["image_own_db"], expected, delta=0.03)
        self.assertEqual(self.plain["image_db"], self.plain["image_own_db"])
        self.assertGreater(self.plain["image_mirror_db"], 70)

    def test_switch_pattern_at_nyquist_is_set_apart_from_the_image(self):
        for pattern in (1e-3, -3e-3):
            path = self.folder / f"pattern{pattern:g}.txt"
            synthetic.filter_record(path, plan.TONES, pattern=pattern)
            figures = bench.analyse(records.read(path), FLIP)
            self.assertAlmostEqual(figures["pattern_uv"], abs(pattern) * 1e6, delta=0.02 * abs(pattern) * 1e6)
            self.assertGreaterEqual(figures["pattern_lines_uv"], figures["pattern_uv"])
            self.assertAlmostEqual(figures["image_own_db"], self.plain["image_own_db"], delta=0.01)

    def test_wrong_reversal_time_reads_a_different_image(self):
        # Told that the image reverses 2 us late, the fit takes 8 samples of the second half as the first
        figures = bench.analyse(records.read(self.folder / "plain.txt"), FLIP + 2e-6)
        self.assertGreater(abs(figures["image_own_db"] - self.plain["image_own_db"]), 1.0)

    def test_planted_quadrature_scale_reads_16p5_db(self):
        planted = bench.analyse(records.read(self.folder / "planted.txt"), FLIP)
        self.assertAlmostEqual(planted["image_db"], -20 * math.log10(0.26 / 1.74), delta=0.3)
        self.assertEqual(planted["image_db"], planted["image_mirror_db"])

    def test_reversed_rotation_selects_the_image(self):
        reversed_ = bench.analyse(records.read(self.folder / "reversed.txt"), FLIP)
        self.assertLess(reversed_["selectivity_db"], -10)

    def test_wrong_edge_would_be_caught(self):
        # Sampling at the end of PA in place of PB shifts the gain far beyond the test's tolerance
        table = records.read(self.folder / "plain.txt")
        flipped = dict(table, pa=synthetic.HIGH - table["pa"])
        wrong = bench.analyse(flipped, FLIP)
        self.assertGreater(abs(wrong["gain_db"] - self.plain["gain_db"]), 0.3)

    def test_half_the_transconductance_reads_6_db_less(self):
        path = self.folder / "half.txt"
        synthetic.filter_record(path, plan.TONES, g=(20e-6,) * 4)
        self.assertAlmostEqual(bench.analyse(records.read(path), FLIP)["gain_db"], self.plain["gain_db"] - 6.02, delta=0.05)

    def test_selectivity_takes_the_largest_out_of_channel_gain_either_way(self):
        where = {name: frequency for name, frequency, _ in plan.TONES}
        gains = {name: true_response(where[name]) for name in plan.INBAND}
        mirrors = dict.fromkeys(where, 1e-6)
        for low, high in ((0.5, 0.1), (0.1, 0.5)):
            figures = bench.judge(dict(gains, low_0p4=low, high_1p6=high, image=0.05, image_1p1=0.05), mirrors, where)
            self.assertAlmostEqual(figures["selectivity_db"], figures["gain_db"] - spectral.db(0.5), places=6)

    def test_image_is_the_worse_of_own_response_and_mirror_either_way(self):
        where = {name: frequency for name, frequency, _ in plan.TONES}
        gains = dict({name: true_response(where[name]) for name in plan.INBAND}, low_0p4=0.1, high_1p6=0.1, image=0.3, image_1p1=0.3)
        for mirror in (0.01, 0.5):
            figures = bench.judge(gains, dict.fromkeys(where, mirror), where)
            self.assertEqual(figures["image_db"], min(figures["image_own_db"], figures["image_mirror_db"]))
        self.assertLess(bench.judge(gains, dict.fromkeys(where, 0.5), where)["image_mirror_db"],
                        bench.judge(gains, dict.fromkeys(where, 0.5), where)["image_own_db"])
        self.assertGreater(bench.judge(gains, dict.fromkeys(where, 0.001), where)["image_mirror_db"],
                           bench.judge(gains, dict.fromkeys(where, 0.001), where)["image_own_db"])


class BothModes(unittest.TestCase):
    """One record in which C_R drops from 1.5 to 1.0 pF at 30 us, as NARROW does to the rotor."""

    TIMING = {"tflip": 18e-6, "tnarrow": 30e-6, "tflip2": 45e-6}

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.path = cls.folder / "modes.txt"
        synthetic.filter_record(cls.path, plan.TONES, flip=18e-6, restore=45e-6, length=60e-6, narrow_at=30e-6, pattern=2e-5)
        cls.figures = bench.analyse_modes(records.read(cls.path), cls.TIMING)
        synthetic.filter_record(cls.folder / "wide.txt", plan.TONES, pattern=2e-5)
        cls.wide = bench.analyse(records.read(cls.folder / "wide.txt"), FLIP)

    def test_wide_figures_match_a_wide_record(self):
        for name in ("centre_mhz", "bw_khz", "gain_db", "image_own_db"):
            self.assertAlmostEqual(self.figures[name], self.wide[name], delta=0.002 * abs(self.wide[name]))

    def test_narrow_bandwidth_and_gain_of_an_ideal_rotor(self):
        alpha = 9 / 10
        grid = np.linspace(0.8e6, 1.2e6, 40001)
        response = np.array([true_response(f, alpha) for f in grid])
        band = grid[response >= response.max() / math.sqrt(2)]
        self.assertAlmostEqual(self.figures["narrow_bw_khz"] * 1e3, band[-1] - band[0], delta=1e3)
        self.assertAlmostEqual(self.figures["narrow_centre_mhz"], 1.0, delta=0.002)
        self.assertAlmostEqual(self.figures["narrow_gain_db"], spectral.db(synthetic.ideal_gain(c_r=1e-12)), delta=0.05)
        # Two units in place of three: 3.5 dB more gain here, far from a factor of 2 either way
        self.assertAlmostEqual(self.figures["narrow_gain_db"] - self.figures["gain_db"], 20 * math.log10(1.5 * 1.9 / 0.9 * 0.857 / 1.857), delta=0.3)

    def test_narrow_image_of_an_ideal_rotor(self):
        alpha = 9 / 10
        expected = spectral.db(true_response(1e6, alpha) / true_response(-1e6, alpha))
        self.assertAlmostEqual(self.figures["narrow_image_own_db"], expected, delta=0.1)
        self.assertGreater(self.figures["narrow_image_own_db"], self.figures["image_own_db"] + 3)

    def test_pattern_is_read_in_both_modes(self):
        self.assertAlmostEqual(self.figures["pattern_uv"], 20.0, delta=0.5)
        self.assertAlmostEqual(self.figures["narrow_pattern_uv"], 20.0, delta=0.5)

    def test_mode_change_told_late_mixes_the_modes(self):
        # Told that NARROW rose 4 us late, the wide fit takes 16 narrow samples
        moved = bench.analyse_modes(records.read(self.path), dict(self.TIMING, tnarrow=34e-6))
        self.assertGreater(abs(moved["bw_khz"] - self.figures["bw_khz"]), 2)

    def test_times_out_of_order_fail(self):
        for timing in (dict(self.TIMING, tnarrow=10e-6), dict(self.TIMING, tflip2=25e-6)):
            with self.assertRaises(records.RecordError):
                bench.analyse_modes(records.read(self.path), timing)

    def test_record_that_ends_before_the_narrow_halves_fails(self):
        with self.assertRaises(records.RecordError):
            bench.analyse_modes(records.read(self.folder / "wide.txt"), self.TIMING)

    def test_plan_without_the_mode_times_fails(self):
        path = self.folder / "filter_params.txt"
        synthetic.filter_params(path, plan.TONES)
        with self.assertRaises(records.RecordError):
            bench.deck_plan(path, timing=("tflip", "tnarrow", "tflip2"))
        synthetic.filter_params(path, plan.TONES, narrow=30e-6, restore=45e-6)
        self.assertEqual(bench.deck_plan(path, timing=("tflip", "tnarrow", "tflip2")), {"tflip": 18e-6, "tnarrow": 30e-6, "tflip2": 45e-6})


class Inputs(unittest.TestCase):
    def test_missing_record_fails(self):
        with self.assertRaises(records.RecordError):
            records.read("/nonexistent/filter.txt")

    def test_garbled_record_fails(self):
        path = Path(tempfile.mkdtemp()) / "filter.txt"
        path.write_text(" time h0 h1 h2 h3 pa\n 0 0.6 0.6 0.6 0.6 0\n 1e-9 0.6 garbage 0.6 0.6 0\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_cut_row_fails(self):
        path = Path(tempfile.mkdtemp()) / "filter.txt"
        path.write_text(" time h0 h1 h2 h3 pa\n 0 0.6 0.6 0.6 0.6 0\n 1e-9 0.6 0.6\n")
        with self.assertRaises(records.RecordError):
            records.read(path)

    def test_missing_column_fails(self):
        path = Path(tempfile.mkdtemp()) / "filter.txt"
        path.write_text(" time h0 h1 h2 pa\n 0 0.6 0.6 0.6 0\n 1e-9 0.6 0.6 0.6 0\n")
        with self.assertRaises(records.RecordError):
            bench.analyse(records.read(path), FLIP)

    def test_phases_that_never_ran_fail(self):
        time = np.linspace(0, 30e-6, 3001)
        table = {"time": time, "pa": np.zeros_like(time), **{f"h{index}": np.full_like(time, 0.6) for index in range(4)}}
        with self.assertRaises(records.RecordError):
            bench.analyse(table, FLIP)

    def test_reversal_too_late_for_a_second_part_fails(self):
        path = Path(tempfile.mkdtemp()) / "filter.txt"
        synthetic.filter_record(path, plan.TONES)
        with self.assertRaises(records.RecordError):
            bench.analyse(records.read(path), 27e-6)


class DeckPlan(unittest.TestCase):
    def setUp(self):
        self.path = Path(tempfile.mkdtemp()) / "filter_params.txt"

    def test_plan_as_run_gives_the_reversal_time(self):
        synthetic.filter_params(self.path, plan.TONES, flip=17e-6)
        self.assertAlmostEqual(bench.deck_plan(self.path), 17e-6, delta=1e-12)

    def test_a_tone_moved_in_the_deck_fails(self):
        moved = [(name, -1.1e6 if name == "image" else frequency, amplitude) for name, frequency, amplitude in plan.TONES]
        synthetic.filter_params(self.path, moved)
        with self.assertRaises(records.RecordError):
            bench.deck_plan(self.path)

    def test_a_level_changed_in_the_deck_fails(self):
        louder = [(name, frequency, 2 * amplitude if name == "inband_0p95" else amplitude) for name, frequency, amplitude in plan.TONES]
        synthetic.filter_params(self.path, louder)
        with self.assertRaises(records.RecordError):
            bench.deck_plan(self.path)

    def test_missing_or_garbled_plan_fails(self):
        with self.assertRaises(records.RecordError):
            bench.deck_plan(self.path)
        synthetic.filter_params(self.path, plan.TONES)
        self.path.write_text(self.path.read_text().replace("tflip = ", "tflip "))
        with self.assertRaises(records.RecordError):
            bench.deck_plan(self.path)
        self.path.write_text("f1 = 8.5e5\nf1 = 8.5e5\n")
        with self.assertRaises(records.RecordError):
            records.parameters(self.path, ["f1"])

    def test_tones_on_one_output_frequency_fail(self):
        with self.assertRaises(records.RecordError):
            spectral.fit_tones(np.arange(100) / 4e6, np.zeros(100), [0.1e6, 4.1e6], 4e6)

    def test_complex_columns_are_joined(self):
        path = Path(tempfile.mkdtemp()) / "loop.txt"
        path.write_text(" frequency t t\n 1 2 3\n 10 4 -5\n")
        table = records.read(path)
        self.assertEqual(list(table["t"]), [2 + 3j, 4 - 5j])


class Sampling(unittest.TestCase):
    def test_crossings_find_each_edge_once(self):
        time = np.linspace(0, 3.9e-6, 3901)
        square = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
        self.assertEqual(len(sampling.crossings(time, square, 0.9, rising=True)), 3)
        self.assertEqual(len(sampling.crossings(time, square, 0.9, rising=False)), 4)

    def test_sample_outside_the_record_fails(self):
        with self.assertRaises(records.RecordError):
            sampling.sample([0, 1], [0, 1], [2])


if __name__ == "__main__":
    unittest.main()
