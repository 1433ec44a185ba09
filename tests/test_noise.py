import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import noise, plan, records
from tests import synthetic

ALPHA = 9 / 10.5
KT = 1.380649e-23 * 300.15


def white(density, start=0.9e6, stop=1.1e6, points=201):
    frequency = np.linspace(start, stop, points)
    return {"frequency": frequency, "inoise": np.full_like(frequency, density)}


def wide(density):
    return white(density, 1e6, 100e6, 100)


class Noise(unittest.TestCase):
    def test_white_density_over_the_channel_and_its_images(self):
        figures = noise.analyse(white(26e-9), wide(26e-9), 40e-6, 9e-12, 1.5e-12, 27)
        # The window folds about a quarter more white noise onto the channel from 1 + 4k MHz
        self.assertAlmostEqual(figures["fold_factor"], 1.24, delta=0.01)
        self.assertAlmostEqual(figures["gm_noise_uv"], 26e-3 * math.sqrt(200e3 * figures["fold_factor"]), delta=0.01)

    def test_images_count_at_their_own_density(self):
        # Noise only at the centre's images: four times the density there gives 16 times the folded power
        quiet, loud = wide(26e-9), wide(26e-9)
        loud["inoise"] = np.where(loud["frequency"] > 2e6, 4 * 26e-9, 26e-9)
        plain = noise.analyse(white(26e-9), quiet, 40e-6, 9e-12, 1.5e-12, 27)["fold_factor"] - 1
        raised = noise.analyse(white(26e-9), loud, 40e-6, 9e-12, 1.5e-12, 27)["fold_factor"] - 1
        self.assertAlmostEqual(raised / plain, 16, delta=0.01)

    def test_reset_and_opening_settle_to_kt_over_c_h(self):
        for c_h, c_r in ((9e-12, 1.5e-12), (8.5e-12, 3e-12)):
            reset, opening, steady = noise.sampling_noise(c_h, c_r, 300.15)
            self.assertAlmostEqual(steady * c_h / KT, 1.0, places=9)
            alpha = c_h / (c_h + c_r)
            self.assertAlmostEqual(reset / (reset + opening), alpha / (1 + alpha), places=9)

    def test_sampling_noise_in_the_channel_referred_through_the_centre_gain(self):
        # A transconductor all but silent
        figures = noise.analyse(white(1e-15), wide(1e-15), 40e-6, 9e-12, 1.5e-12, 27)
        gain = 40e-6 * 250e-9 / 1.5e-12 * (1 + ALPHA) / (2 * ALPHA) * plan.window(ALPHA)
        share = (1 + ALPHA) / (1 - ALPHA) * 200e3 / 4e6
        expected = math.sqrt(2 * KT / 9e-12 * share) / gain * 1e6
        self.assertAlmostEqual(figures["ktc_uv"], expected, delta=1e-6)
        self.assertAlmostEqual(figures["input_uv"], expected, delta=1e-6)
        self.assertAlmostEqual(figures["gain_estimate_db"], 20 * math.log10(gain), delta=1e-9)
        doubled = noise.analyse(white(1e-15), wide(1e-15), 80e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(doubled["ktc_uv"], expected / 2, delta=1e-6)

    def test_sum_in_quadrature(self):
        figures = noise.analyse(white(26e-9), wide(26e-9), 40e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(figures["input_uv"], math.hypot(figures["gm_noise_uv"], figures["ktc_uv"]), delta=1e-9)

    def test_record_short_of_the_channel_fails(self):
        with self.assertRaises(records.RecordError):
            noise.analyse(white(26e-9, 0.95e6, 1.1e6), wide(26e-9), 40e-6, 9e-12, 1.5e-12, 27)

    def test_folding_record_short_of_the_first_image_fails(self):
        with self.assertRaises(records.RecordError):
            noise.analyse(white(26e-9), white(26e-9, 1e6, 2.5e6), 40e-6, 9e-12, 1.5e-12, 27)

    def test_silent_centre_fails(self):
        with self.assertRaises(records.RecordError):
            noise.analyse(white(0.0), wide(0.0), 40e-6, 9e-12, 1.5e-12, 27)

    def test_capacitors_swapped_fail(self):
        with self.assertRaises(records.RecordError):
            noise.analyse(white(26e-9), wide(26e-9), 40e-6, 1.5e-12, 9e-12, 27)


class Command(unittest.TestCase):
    """The command line as the sign-off tool runs it, on files as the deck writes them."""

    def folder(self, g=40e-6, caps=True):
        place = Path(tempfile.mkdtemp())
        synthetic.write(place / "noise_in.txt", white(26e-9))
        synthetic.write(place / "noise_fold.txt", wide(26e-9))
        synthetic.write(place / "noise_gm.txt", {"frequency": np.array([1e6]), "gm": np.array([g]), "gm_im": np.array([0.0])})
        text = (place / "noise_gm.txt").read_text().replace("gm_im", "gm   ")
        (place / "noise_gm.txt").write_text(text)
        if caps:
            (place / "noise_caps.txt").write_text("c_h = 9.000000e-12\nc_r = 1.500000e-12\n")
        synthetic.run_log(place)
        return place

    def test_figures_from_the_files(self):
        code, figures = synthetic.measure("noise", self.folder(), "--temp", "27")
        self.assertEqual(code, 0)
        expected = noise.analyse(white(26e-9), wide(26e-9), 40e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(figures["gm_us"], 40, delta=1e-3)
        self.assertAlmostEqual(figures["c_h_pf"], 9, delta=1e-4)
        self.assertAlmostEqual(figures["c_r_pf"], 1.5, delta=1e-4)
        self.assertAlmostEqual(figures["ktc_uv"], expected["ktc_uv"], delta=1e-4)
        self.assertAlmostEqual(figures["cpu_s"], 12.5, delta=1e-9)

    def test_g_from_the_file_sets_the_gain(self):
        _, single = synthetic.measure("noise", self.folder(40e-6), "--temp", "27")
        _, double = synthetic.measure("noise", self.folder(80e-6), "--temp", "27")
        self.assertAlmostEqual(double["gain_estimate_db"] - single["gain_estimate_db"], 6.02, delta=0.01)
        self.assertAlmostEqual(double["ktc_uv"] / single["ktc_uv"], 0.5, delta=1e-3)

    def test_temperature_from_the_environment(self):
        _, cold = synthetic.measure("noise", self.folder(), environment={"SIGNOFF_TEMP": "-40"})
        _, hot = synthetic.measure("noise", self.folder(), environment={"SIGNOFF_TEMP": "85"})
        self.assertAlmostEqual((hot["ktc_uv"] / cold["ktc_uv"]) ** 2, 358.15 / 233.15, delta=1e-3)

    def test_missing_capacitors_fail(self):
        code, _ = synthetic.measure("noise", self.folder(caps=False), "--temp", "27")
        self.assertNotEqual(code, 0)


class Transconductance(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "noise_gm.txt"
        path.write_text(text)
        return path

    def test_magnitude_with_the_feedthrough(self):
        with tempfile.TemporaryDirectory() as folder:
            # an inverting 40 uS with 3 uS of gate-drain feedthrough in quadrature
            path = self.write(folder, "frequency gm gm\n1e6 -4e-05 3e-06\n")
            self.assertAlmostEqual(noise.transconductance(path) / 1e-6, 40.1123, places=3)

    def test_no_gm_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "frequency\n1e6\n")
            with self.assertRaises(records.RecordError):
                noise.transconductance(path)


if __name__ == "__main__":
    unittest.main()
