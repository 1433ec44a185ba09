import math
import unittest

import numpy as np

from measure import noise, plan, records


def white(density, start=0.9e6, stop=1.1e6):
    frequency = np.linspace(start, stop, 201)
    return {"frequency": frequency, "inoise": np.full_like(frequency, density)}


class Noise(unittest.TestCase):
    def test_white_density_over_the_channel(self):
        figures = noise.analyse(white(26e-9), 40e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(figures["gm_noise_uv"], 26e-3 * math.sqrt(200e3), delta=0.01)

    def test_ktc_referred_through_the_centre_gain(self):
        figures = noise.analyse(white(0.0), 40e-6, 9e-12, 1.5e-12, 27)
        alpha = 9 / 10.5
        gain = 40e-6 * 250e-9 / 1.5e-12 * (1 + alpha) / (2 * alpha) * plan.window(alpha)
        expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 9e-12) / gain * 1e6
        self.assertAlmostEqual(figures["ktc_uv"], expected, delta=1e-6)
        self.assertAlmostEqual(figures["input_uv"], expected, delta=1e-6)
        doubled = noise.analyse(white(0.0), 80e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(doubled["ktc_uv"], expected / 2, delta=1e-6)

    def test_sum_in_quadrature(self):
        figures = noise.analyse(white(26e-9), 40e-6, 9e-12, 1.5e-12, 27)
        self.assertAlmostEqual(figures["input_uv"], math.hypot(figures["gm_noise_uv"], figures["ktc_uv"]), delta=1e-9)

    def test_record_short_of_the_channel_fails(self):
        with self.assertRaises(records.RecordError):
            noise.analyse(white(26e-9, 0.95e6, 1.1e6), 40e-6, 9e-12, 1.5e-12, 27)


if __name__ == "__main__":
    unittest.main()
