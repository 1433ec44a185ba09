import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import filter as bench
from measure import plan, records, sampling, spectral
from tests import synthetic

ALPHA = 9 / 10.5


def true_response(frequency, alpha=ALPHA):
    """The exact pass-band of the ideal rotor: its pole times its integration window."""
    omega = 2 * math.pi * frequency / plan.UPDATE
    return plan.window(alpha, frequency) / abs(1 - alpha * complex(math.cos(math.pi / 2 - omega), math.sin(math.pi / 2 - omega)))


class Filter(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        synthetic.filter_record(cls.folder / "plain.txt", plan.TONES)
        # The Q transconductor's output scaled by 0.74: an I/Q error whose mirror is 16.5 dB down
        synthetic.filter_record(cls.folder / "planted.txt", plan.TONES, g=(40e-6, 29.6e-6, 40e-6, 29.6e-6))
        synthetic.filter_record(cls.folder / "reversed.txt", plan.TONES, reverse=True)
        cls.plain = bench.analyse(records.read(cls.folder / "plain.txt"))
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

    def test_image_of_an_ideal_rotor(self):
        expected = spectral.db(true_response(self.true_centre) / true_response(-1.1e6))
        self.assertAlmostEqual(self.plain["image_db"], expected, delta=0.1)
        self.assertGreater(self.plain["image_mirror_db"], 50)

    def test_planted_quadrature_scale_reads_16p5_db(self):
        planted = bench.analyse(records.read(self.folder / "planted.txt"))
        self.assertAlmostEqual(planted["image_db"], -20 * math.log10(0.26 / 1.74), delta=0.3)
        self.assertEqual(planted["image_db"], planted["image_mirror_db"])

    def test_reversed_rotation_selects_the_image(self):
        reversed_ = bench.analyse(records.read(self.folder / "reversed.txt"))
        self.assertLess(reversed_["selectivity_db"], -10)

    def test_wrong_edge_would_be_caught(self):
        # Sampling at the end of PA in place of PB shifts the gain far beyond the test's tolerance
        table = records.read(self.folder / "plain.txt")
        flipped = dict(table, pa=synthetic.HIGH - table["pa"])
        wrong = bench.analyse(flipped)
        self.assertGreater(abs(wrong["gain_db"] - self.plain["gain_db"]), 0.3)

    def test_half_the_transconductance_reads_6_db_less(self):
        path = self.folder / "half.txt"
        synthetic.filter_record(path, plan.TONES, g=(20e-6,) * 4)
        self.assertAlmostEqual(bench.analyse(records.read(path))["gain_db"], self.plain["gain_db"] - 6.02, delta=0.05)

    def test_selectivity_takes_the_largest_out_of_channel_gain_either_way(self):
        where = {name: frequency for name, frequency, _ in plan.TONES}
        gains = {name: true_response(where[name]) for name in plan.INBAND}
        mirrors = dict.fromkeys(where, 1e-6)
        for low, high in ((0.5, 0.1), (0.1, 0.5)):
            figures = bench.judge(dict(gains, low_0p4=low, high_1p6=high, image=0.05), mirrors, where)
            self.assertAlmostEqual(figures["selectivity_db"], figures["gain_db"] - spectral.db(0.5), places=6)

    def test_image_is_the_worse_of_own_response_and_mirror_either_way(self):
        where = {name: frequency for name, frequency, _ in plan.TONES}
        gains = dict({name: true_response(where[name]) for name in plan.INBAND}, low_0p4=0.1, high_1p6=0.1, image=0.3)
        for mirror in (0.01, 0.5):
            figures = bench.judge(gains, dict.fromkeys(where, mirror), where)
            self.assertEqual(figures["image_db"], min(figures["image_own_db"], figures["image_mirror_db"]))
        self.assertLess(bench.judge(gains, dict.fromkeys(where, 0.5), where)["image_mirror_db"],
                        bench.judge(gains, dict.fromkeys(where, 0.5), where)["image_own_db"])
        self.assertGreater(bench.judge(gains, dict.fromkeys(where, 0.001), where)["image_mirror_db"],
                           bench.judge(gains, dict.fromkeys(where, 0.001), where)["image_own_db"])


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
            bench.analyse(records.read(path))

    def test_phases_that_never_ran_fail(self):
        time = np.linspace(0, 30e-6, 3001)
        table = {"time": time, "pa": np.zeros_like(time), **{f"h{index}": np.full_like(time, 0.6) for index in range(4)}}
        with self.assertRaises(records.RecordError):
            bench.analyse(table)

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
