import unittest

import numpy as np

from measure import excursion, records
from tests import synthetic
from tests.test_commands import folder

VDD = 1.8


def table():
    time = np.linspace(0, 10e-6, 1001)
    # node_a dips to -60 mV at 4 us, node_b peaks 30 mV above VDDA at 6 us; both dip harder before 1 us
    a = 0.6 - 0.66 * np.exp(-((time - 4e-6) / 0.2e-6) ** 2) - 0.8 * (time < 0.5e-6)
    b = 1.2 + 0.63 * np.exp(-((time - 6e-6) / 0.2e-6) ** 2) + 0.9 * (time < 0.5e-6)
    return {"time": time, "node_a": a, "node_b": b, "in_vcmi": np.full_like(time, 0.7)}


class Extremes(unittest.TestCase):
    def test_known_dip_and_peak(self):
        low, low_node, high, high_node = excursion.extremes(table(), ["node_a", "node_b"], 1e-6)
        self.assertAlmostEqual(low, -0.06, delta=1e-4)
        self.assertAlmostEqual(high - VDD, 0.03, delta=1e-4)
        self.assertEqual((low_node, high_node), ("node_a", "node_b"))

    def test_either_order(self):
        forward = excursion.extremes(table(), ["node_a", "node_b"], 1e-6)
        backward = excursion.extremes(table(), ["node_b", "node_a"], 1e-6)
        self.assertEqual(forward, backward)

    def test_only_from_the_instant_on(self):
        low, _, high, _ = excursion.extremes(table(), ["node_a", "node_b"], 0.0)
        self.assertAlmostEqual(low, -0.2, delta=1e-3)
        self.assertAlmostEqual(high, 2.1, delta=1e-3)

    def test_groups_by_prefix(self):
        self.assertEqual(excursion.nodes(table(), ["node_"]), ["node_a", "node_b"])
        self.assertEqual(excursion.nodes(table(), ["in_", "node_"]), ["node_a", "node_b", "in_vcmi"])
        with self.assertRaises(records.RecordError):
            excursion.nodes(table(), ["out_"])

    def test_missing_column_or_instant_outside_fails(self):
        with self.assertRaises(records.RecordError):
            excursion.extremes(table(), ["node_a", "node_c"], 1e-6)
        with self.assertRaises(records.RecordError):
            excursion.extremes(table(), ["node_a"], 20e-6)
        with self.assertRaises(records.RecordError):
            excursion.extremes(table(), [], 1e-6)


class Command(unittest.TestCase):
    def place(self, params=f"toff = 1e-06\nvdd = {VDD}\n"):
        place = folder()
        synthetic.write(place / "nodes.txt", table())
        (place / "params.txt").write_text(params)
        return place

    def run_on(self, place):
        return synthetic.measure("excursion", place, "--file", "nodes.txt", "--params", "params.txt", "--after", "toff",
                                 "--group", "all=node_,in_", "--group", "inputs=in_")

    def test_figures_in_mv(self):
        code, figures = self.run_on(self.place())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["all_low_mv"], -60, delta=0.1)
        self.assertAlmostEqual(figures["all_high_mv"], 30, delta=0.1)
        self.assertAlmostEqual(figures["inputs_low_mv"], 700, delta=1e-6)
        self.assertAlmostEqual(figures["inputs_high_mv"], 700 - VDD * 1e3, delta=1e-6)

    def test_supply_moves_the_high_figure(self):
        _, figures = self.run_on(self.place(params="toff = 1e-06\nvdd = 1.62\n"))
        self.assertAlmostEqual(figures["all_high_mv"], 210, delta=0.1)

    def test_missing_or_garbled_parameters_fail(self):
        self.assertNotEqual(self.run_on(self.place(params="toff = 1e-06\n"))[0], 0)
        self.assertNotEqual(self.run_on(self.place(params="toff = 1e-06\nvdd = high\n"))[0], 0)
        place = self.place()
        (place / "nodes.txt").unlink()
        self.assertNotEqual(self.run_on(place)[0], 0)


if __name__ == "__main__":
    unittest.main()
