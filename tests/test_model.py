import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import model, plan, records


def square(time, edges, high=1.8):
    """A signal that toggles at each edge, low first, with 0.2 ns ramps."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 0.2e-9, 0, 1)
        level = level + (ramp if index % 2 == 0 else -ramp)
    return level * high


def drive_table(lags):
    """PA, PB, ROT1 and their driven gates with the given (on, off) lags in ns."""
    time = np.arange(0, 2e-6, 0.05e-9)
    table = {"time": time}
    starts = {"rot1": 375e-9, "pa": 125e-9, "pb": 250e-9}
    periods = {"rot1": (250e-9, 1e-6), "pa": (125e-9, 250e-9), "pb": (125e-9, 250e-9)}
    for driven, gate in (("rot1", "rt1"), ("pa", "con"), ("pb", "rst")):
        width, period = periods[driven]
        rises = np.arange(starts[driven], 1.9e-6, period)
        edges = sorted([*rises, *(rises + width)])
        on, off = lags[gate]
        shifted = sorted([*(rises + on * 1e-9), *(rises + width + off * 1e-9)])
        table[driven] = square(time, edges)
        table[gate] = square(time, shifted)
    return table


class DelayTest(unittest.TestCase):
    def test_known_lags(self):
        lags = {"rt1": (3.0, 0.6), "con": (10.4, 0.8), "rst": (9.0, 1.2)}
        found = model.delays(drive_table(lags), 1.8, 1.8)
        self.assertAlmostEqual(found["t_rot_on"], 3.0, delta=0.05)
        self.assertAlmostEqual(found["t_rot_off"], 0.6, delta=0.05)
        self.assertAlmostEqual(found["t_con_on"], 10.4, delta=0.05)
        self.assertAlmostEqual(found["t_con_off"], 0.8, delta=0.05)
        self.assertAlmostEqual(found["t_rst_on"], 9.0, delta=0.05)
        self.assertAlmostEqual(found["t_rst_off"], 1.2, delta=0.05)

    def test_on_and_off_are_told_apart(self):
        found = model.delays(drive_table({"rt1": (0.6, 3.0), "con": (1.0, 5.0), "rst": (5.0, 1.0)}), 1.8, 1.8)
        self.assertAlmostEqual(found["t_rot_on"], 0.6, delta=0.05)
        self.assertAlmostEqual(found["t_rot_off"], 3.0, delta=0.05)
        self.assertAlmostEqual(found["t_rst_on"], 5.0, delta=0.05)

    def test_missing_column_fails(self):
        table = drive_table({"rt1": (3.0, 0.6), "con": (10.4, 0.8), "rst": (9.0, 1.2)})
        del table["con"]
        with self.assertRaises(records.RecordError):
            model.delays(table, 1.8, 1.8)

    def test_gate_that_never_moves_fails(self):
        table = drive_table({"rt1": (3.0, 0.6), "con": (10.4, 0.8), "rst": (9.0, 1.2)})
        table["rst"] = np.zeros_like(table["time"])
        with self.assertRaises(records.RecordError):
            model.delays(table, 1.8, 1.8)


class GainTest(unittest.TestCase):
    def test_settled_gain(self):
        instants = np.arange(0, 15e-6, 250e-9)
        y = np.where(instants > 10e-6, 0.013 * (0.6 + 0.8j), 0.0)
        self.assertAlmostEqual(model.settled_gain(instants, y, 2e-3), 6.5, places=6)

    def test_short_window_fails(self):
        instants = np.arange(0, 11.5e-6, 250e-9)
        with self.assertRaises(records.RecordError):
            model.settled_gain(instants, np.ones(len(instants)), 2e-3)

    def test_decay_pole(self):
        n = np.arange(40)
        y = 0.1 * (0.85 * 1j) ** n
        self.assertAlmostEqual(model.decay_pole(n * 250e-9, y, 0.0), 0.85, places=9)

    def test_dead_decay_fails(self):
        with self.assertRaises(records.RecordError):
            model.decay_pole(np.arange(40) * 250e-9, np.zeros(40), 0.0)

    def test_sweep_gains(self):
        instants = np.arange(0, 40e-6, 250e-9)
        y = 2.0 * np.exp(2j * np.pi * 0.0 * instants) + 0.5 * np.exp(2j * np.pi * (-2.0e6) * instants + 0.3j)
        gains = model.sweep_gains(instants, y, [plan.CENTRE, -plan.CENTRE], 1.0, since=5e-6)
        self.assertAlmostEqual(gains[0], 2.0, places=6)
        self.assertAlmostEqual(gains[1], 0.5, places=6)


class CalibrationTest(unittest.TestCase):
    def test_finds_the_capacitance(self):
        found = model.calibrate(lambda c_h: c_h / (c_h + 1.5e-12), 0.85, 8e-12, tolerance=1e-7)
        self.assertAlmostEqual(found / 1e-12, 8.5, places=3)

    def test_unreachable_pole_fails(self):
        with self.assertRaises(records.RecordError):
            model.calibrate(lambda c_h: c_h / (c_h + 1.5e-12), 0.999, 8e-12)


class FilesTest(unittest.TestCase):
    def test_parameters_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model.write_params(path, {"g": 4.3e-5, "c_h": 8.9e-12})
            read = records.parameters(path, ["g", "c_h"])
        self.assertTrue(math.isclose(read["g"], 4.3e-5) and math.isclose(read["c_h"], 8.9e-12))

    def test_reference_deck_takes_the_cells_from_outside(self):
        # The built gates are left out too, since the unit tests run before the build
        header = "* corner\n.lib models\n.temp 27\n.param vdd=1.62\n"
        text = model.simulate.prepare(model.REFERENCE, header, drop=[model.CELLS, model.ROOT / "build"])
        self.assertNotIn("build/netlists", text)
        self.assertIn(".subckt hamrot_gates", text)
        self.assertIn(".subckt hamrot_core", text)
        # The corner's supply comes after the decks' own defaults
        self.assertGreater(text.rindex(".param vdd=1.62"), text.rindex(".param vdd=1.8"))

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                model.Runner(folder, Path(folder) / "header.spice", Path(folder) / "cells.spice")


class ModelRunTest(unittest.TestCase):
    """The model itself through Icarus: its centre gain against the closed form, and a garbled
    parameter file."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        place = Path(self.folder.name)
        for name in ("header.spice", "cells.spice"):
            (place / name).write_text("* empty\n")
        self.runner = model.Runner(place, place / "header.spice", place / "cells.spice")
        self.runner.compile()

    def tearDown(self):
        self.folder.cleanup()

    def test_centre_gain_near_closed_form(self):
        params = Path(self.folder.name) / "params.txt"
        values = {"g": 40e-6, "r_out": 1e12, "c_r": 1.5e-12, "c_h": 8.5e-12, "c_x": 1e-18,
                  "t_rot_on": 0.5, "t_rot_off": 0.5, "t_con_on": 0.5, "t_con_off": 0.5, "t_rst_on": 0.5, "t_rst_off": 0.5}
        model.write_params(params, values)
        time, y = self.runner.model("centre", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=15e-6)
        gain = model.settled_gain(time, y, 2e-3)
        alpha1 = 8.5 / 10
        closed = 40e-6 / plan.UPDATE / 1.5e-12 * (1 + alpha1) / (2 * alpha1) * plan.window(alpha1)
        self.assertAlmostEqual(20 * math.log10(gain / closed), 0.0, delta=0.1)

    def test_garbled_parameters_fail(self):
        params = Path(self.folder.name) / "params.txt"
        params.write_text("g = 40e-6\nthis is not a parameter\n")
        with self.assertRaises(records.RecordError):
            self.runner.model("garbled", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=2e-6)

    def test_unknown_parameter_fails(self):
        params = Path(self.folder.name) / "params.txt"
        params.write_text("gm = 40e-6\n")
        with self.assertRaises(records.RecordError):
            self.runner.model("unknown", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=2e-6)


if __name__ == "__main__":
    unittest.main()
