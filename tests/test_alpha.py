import unittest

from measure import alpha, records




class Alpha(unittest.TestCase):
    def test_pole_of_an_ideal_decay(self):
        import numpy as np
        time = np.linspace(0, 6e-6, 6001)
        ratio = 9 / 10.5
        updates = np.floor(time / 250e-9)
        level = 0.05 * ratio ** updates
        pa = np.where((time % 250e-9) < 125e-9, 1.8, 0.0)
        table = {"time": time, "h0": 0.6 + level, "h2": 0.6 - level, "h1": np.full_like(time, 0.6), "h3": np.full_like(time, 0.6), "pa": pa}
        figures = alpha.analyse(table, table)
        self.assertAlmostEqual(figures["alpha1_held"], ratio, delta=1e-4)
        self.assertAlmostEqual(figures["carry_db"], 0.0, delta=1e-6)

    def test_lower_rotating_pole_reads_as_gain_loss(self):
        import numpy as np
        time = np.linspace(0, 6e-6, 6001)
        pa = np.where((time % 250e-9) < 125e-9, 1.8, 0.0)
        updates = np.floor(time / 250e-9)

        def table(ratio):
            level = 0.05 * ratio ** updates
            return {"time": time, "h0": 0.6 + level, "h2": 0.6 - level, "h1": np.full_like(time, 0.6), "h3": np.full_like(time, 0.6), "pa": pa}

        figures = alpha.analyse(table(0.857), table(0.847))
        self.assertAlmostEqual(figures["carry_db"], 20 * np.log10(0.143 / 0.153), delta=0.01)

    def test_decay_that_dies_fails(self):
        import numpy as np
        time = np.linspace(0, 6e-6, 6001)
        pa = np.where((time % 250e-9) < 125e-9, 1.8, 0.0)
        flat = {"time": time, "pa": pa, **{f"h{index}": np.full_like(time, 0.6) for index in range(4)}}
        with self.assertRaises(records.RecordError):
            alpha.pole(flat)


if __name__ == "__main__":
    unittest.main()
