import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import model, plan, records
from tests import synthetic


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


UPDATE_S = 1 / plan.UPDATE


def reference_record(wide, narrow=None, pole=0.89, first=62, stop=19e-6):
    """A reference record whose outputs hold the complex value 'wide' (V) at every end of PB, then from
    update 'first' on approach 'narrow' with the pole, NAR high from that update's start."""
    time = np.arange(0, stop, 1e-9)
    update = np.ceil(time / UPDATE_S)
    output = np.full(len(time), complex(wide))
    if narrow is not None:
        after = update >= first
        output[after] = narrow + (wide - narrow) * pole ** (update[after] - first + 1)
    table = {"time": time, "pa": np.where((time % UPDATE_S) < UPDATE_S / 2, 1.8, 0.0),
             "nar": np.where(update >= first if narrow is not None else False, 1.8, 0.0)}
    for index, part in enumerate((output.real, output.imag)):
        table[f"h{index}"] = 0.6 + part / 2
        table[f"h{index + 2}"] = 0.6 - part / 2
    return table


def model_samples(wide, narrow, pole=0.89, first=62, stop=19e-6):
    """The model's end-of-PB samples of the same shape, with the mode of each update."""
    update = np.arange(1, int(round(stop / UPDATE_S)))
    y = np.where(update >= first, narrow + (wide - narrow) * pole ** (update - first + 1.0), wide)
    return update * UPDATE_S, y.astype(complex), update >= first


class SettlingFitTest(unittest.TestCase):
    def samples(self, level, pole, count=24, pattern=40e-6):
        n = np.arange(count)
        instants = 15.5e-6 + n * UPDATE_S
        return instants, level - 0.6 * level * pole ** n + pattern * (-1.0) ** n + pattern * np.exp(0.5j * np.pi * n)

    def test_level_and_pole_beside_the_pattern(self):
        pole = 0.894 * np.exp(-0.011j)
        level, found = model.settling_fit(*self.samples(0.019 * np.exp(0.4j), pole))
        self.assertAlmostEqual(abs(level), 0.019, places=9)
        self.assertAlmostEqual(abs(found - pole), 0.0, places=7)

    def test_level_scales_with_the_record(self):
        one, _ = model.settling_fit(*self.samples(0.010, 0.85))
        two, _ = model.settling_fit(*self.samples(0.020, 0.85))
        self.assertAlmostEqual(abs(two) / abs(one), 2.0, places=6)

    def test_known_pole_is_taken(self):
        instants, y = self.samples(0.019, 0.89)
        level, pole = model.settling_fit(instants, y, pole=0.89)
        self.assertEqual(pole, 0.89)
        self.assertAlmostEqual(abs(level), 0.019, places=9)

    def test_too_few_or_uneven_samples_fail(self):
        instants, y = self.samples(0.019, 0.89)
        with self.assertRaises(records.RecordError):
            model.settling_fit(instants[:8], y[:8])
        with self.assertRaises(records.RecordError):
            model.settling_fit(np.delete(instants, 5), np.delete(y, 5))

    def test_growing_record_fails(self):
        with self.assertRaises(records.RecordError):
            model.settling_fit(*self.samples(0.019, 1.05, pattern=0.0))


class GainErrorTest(unittest.TestCase):
    def test_known_ratios_both_ways(self):
        wide, narrow = 13e-3 * complex(0.6, -0.8), 19e-3 * complex(0.8, 0.6)
        reference = reference_record(wide, narrow)
        found = model.gain_errors(reference, *model_samples(1.1 * wide * 1j, narrow / 1.1))
        self.assertAlmostEqual(found["error_db"], 0.8279, places=3)
        self.assertAlmostEqual(found["error_narrow_db"], -0.8279, places=3)
        self.assertAlmostEqual(found["transistors"], 6.5, places=6)
        self.assertAlmostEqual(found["model"], 7.15, places=6)
        self.assertAlmostEqual(found["transistors_narrow"], 9.5, places=4)
        self.assertAlmostEqual(found["transistors_narrow_pole"], 0.89, places=4)
        found = model.gain_errors(reference, *model_samples(wide / 1.1, narrow * 1.1))
        self.assertAlmostEqual(found["error_db"], -0.8279, places=3)
        self.assertAlmostEqual(found["error_narrow_db"], 0.8279, places=3)

    def test_narrow_level_comes_from_the_fit_not_the_last_sample(self):
        wide, narrow = 13e-3 + 0j, 19e-3 + 0j
        found = model.gain_errors(reference_record(wide, narrow, pole=0.92), *model_samples(wide, narrow, pole=0.92))
        self.assertAlmostEqual(found["transistors_narrow"], 9.5, places=4)
        self.assertAlmostEqual(found["error_narrow_db"], 0.0, places=4)

    def test_reference_with_no_phases_fails(self):
        reference = reference_record(13e-3 + 0j, 19e-3 + 0j)
        reference["pa"] = np.zeros_like(reference["time"])
        with self.assertRaises(records.RecordError):
            model.gain_errors(reference, *model_samples(13e-3, 19e-3))

    def test_record_that_never_goes_narrow_fails(self):
        with self.assertRaises(records.RecordError):
            model.gain_errors(reference_record(13e-3 + 0j), *model_samples(13e-3, 19e-3))
        time, y, narrow = model_samples(13e-3, 19e-3)
        with self.assertRaises(records.RecordError):
            model.gain_errors(reference_record(13e-3 + 0j, 19e-3 + 0j), time, y, np.zeros(len(time), bool))

    def test_modes_that_change_apart_fail(self):
        with self.assertRaises(records.RecordError):
            model.gain_errors(reference_record(13e-3 + 0j, 19e-3 + 0j), *model_samples(13e-3, 19e-3, first=63))

    def test_narrow_inside_the_wide_window_fails(self):
        with self.assertRaises(records.RecordError):
            model.gain_errors(reference_record(13e-3 + 0j, 19e-3 + 0j, first=55), *model_samples(13e-3, 19e-3, first=55))

    def test_reference_plan(self):
        ran = {"f1": 1e6, "a1": 2e-3, "tflip": 1.0, "tnarrow": 15e-6, "tstop": 19e-6, **{f"a{index}": 0.0 for index in range(2, 9)}}
        model.check_reference(ran)
        for change in ({"a1": 5e-3}, {"f1": 0.95e6}, {"a3": 2e-3}, {"tflip": 10e-6}, {"tnarrow": 10e-6}, {"tstop": 15e-6}):
            with self.assertRaises(records.RecordError):
                model.check_reference({**ran, **change})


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


def block_outputs(folder, r_rot=1127.0, gm=(43.34e-6, -3.1e-6), c_r_narrow=1.020e-12):
    """What the noise deck writes for the model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_gm.txt").write_text(f"frequency gm gm\n1e6 {gm[0]:e} {gm[1]:e}\n")
    (folder / "noise_caps.txt").write_text(f"c_h = 9.244e-12\nc_r = 1.530e-12\nc_r_narrow = {c_r_narrow:e}\n")
    (folder / "noise_blocks.txt").write_text(f"r_out = 9.68e6\nc_x = 57.8e-15\nr_rot = {r_rot:e}\nr_con = 742\nr_con_narrow = 542\n")


def decay_record(path, ratio):
    time = np.linspace(0, 5.2e-6, 5201)
    level = 0.05 * ratio ** np.floor(time / 250e-9)
    synthetic.write(path, {"time": time, "h0": 0.6 + level, "h1": np.full_like(time, 0.6), "h2": 0.6 - level,
                           "h3": np.full_like(time, 0.6), "pa": np.where((time % 250e-9) < 125e-9, 1.8, 0.0)})


def rotation_outputs(folder, ratio=0.85, narrow_ratio=0.89):
    """What the rotor deck writes: a rotating free decay in each mode and the driver's inputs and
    gates; no narrow decay if narrow_ratio is None."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decay_record(folder / "decay.txt", ratio)
    if narrow_ratio is not None:
        decay_record(folder / "decay_narrow.txt", narrow_ratio)
    synthetic.write(folder / "drive.txt", drive_table({"rt1": (2.9, 0.64), "con": (10.3, 0.67), "rst": (10.3, 0.65)}))


FAKE_NGSPICE = """#!{python}
# Stands in for ngspice: copies the outputs prepared for the deck named in run.sp's title line
import shutil, sys
from pathlib import Path
title = Path("run.sp").read_text().split("\\n", 1)[0]
name = "blocks" if "noise" in title else "rotation" if "rotor" in title else "reference"
prepared = Path({prepared!r}) / name
if prepared.is_dir():
    for path in prepared.iterdir():
        shutil.copy(path, path.name)
log = prepared.with_suffix(".log")
print(log.read_text() if log.is_file() else "Total analysis time (seconds) = 1.5")
code = prepared.with_suffix(".exit")
sys.exit(int(code.read_text()) if code.is_file() else 0)
"""


class BenchPathTest(unittest.TestCase):
    """The bench's own sequence around the decks, with a stand-in for ngspice on the PATH."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.place = Path(self.folder.name)
        self.prepared = self.place / "prepared"
        self.prepared.mkdir()
        tools = self.place / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(FAKE_NGSPICE.format(python=sys.executable, prepared=str(self.prepared)))
        fake.chmod(0o755)
        self.path = mock.patch.dict(os.environ, {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}"})
        self.path.start()
        (self.place / "header.spice").write_text("* tt\n.lib models\n.temp 27\n.param vdd=1.8\n")
        (self.place / "cells.spice").write_text("* cells\n")
        self.run_folder = self.place / "run"

    def tearDown(self):
        self.path.stop()
        self.folder.cleanup()

    def runner(self):
        return model.Runner(self.run_folder, self.place / "header.spice", self.place / "cells.spice")

    def bench(self):
        return model.run_bench(self.run_folder, self.place / "header.spice", self.place / "cells.spice", 1.8, 1.8)

    def test_parameters_from_the_block_runs(self):
        block_outputs(self.prepared / "blocks")
        rotation_outputs(self.prepared / "rotation")
        values, poles = model.extract(self.runner(), 1.8, 1.8)
        # g is the magnitude with the feedthrough, and C_H carries the output pin
        self.assertAlmostEqual(values["g"] / 1e-6, math.hypot(43.34, 3.1), places=4)
        self.assertAlmostEqual(values["c_h"] / 1e-12, 9.344, places=6)
        self.assertAlmostEqual(values["r_rot"], 1127.0)
        self.assertAlmostEqual(values["c_r_narrow"] / 1e-12, 1.020, places=6)
        self.assertAlmostEqual(values["r_con"], 742.0)
        self.assertAlmostEqual(values["r_con_narrow"], 542.0)
        self.assertAlmostEqual(values["t_con_on"], 10.3, delta=0.05)
        self.assertAlmostEqual(poles["alpha1"], 0.85, places=4)
        self.assertAlmostEqual(poles["alpha1_narrow"], 0.89, places=4)
        self.assertNotIn("alpha1", values)

    def test_poles_of_both_decays_in_either_order(self):
        for wide, narrow in ((0.85, 0.89), (0.89, 0.85)):
            with self.subTest(wide=wide):
                block_outputs(self.prepared / "blocks")
                rotation_outputs(self.prepared / "rotation", ratio=wide, narrow_ratio=narrow)
                _, poles = model.extract(self.runner(), 1.8, 1.8)
                self.assertAlmostEqual(poles["alpha1"], wide, places=4)
                self.assertAlmostEqual(poles["alpha1_narrow"], narrow, places=4)

    def test_missing_narrow_decay_fails(self):
        block_outputs(self.prepared / "blocks")
        rotation_outputs(self.prepared / "rotation", narrow_ratio=None)
        with self.assertRaises(records.RecordError):
            model.extract(self.runner(), 1.8, 1.8)

    def test_narrow_c_r_that_is_not_two_units_of_three_fails(self):
        for c_r_narrow in (1.530e-12, 0.5e-12):
            with self.subTest(c_r_narrow=c_r_narrow):
                block_outputs(self.prepared / "blocks", c_r_narrow=c_r_narrow)
                rotation_outputs(self.prepared / "rotation")
                with self.assertRaises(records.RecordError):
                    model.extract(self.runner(), 1.8, 1.8)

    def test_block_run_without_the_narrow_figures_fails(self):
        block_outputs(self.prepared / "blocks")
        rotation_outputs(self.prepared / "rotation")
        caps = self.prepared / "blocks" / "noise_caps.txt"
        caps.write_text(caps.read_text().replace("c_r_narrow", "c_q"))
        with self.assertRaises(records.RecordError):
            model.extract(self.runner(), 1.8, 1.8)

    def test_failing_ngspice_fails(self):
        (self.prepared / "blocks.exit").write_text("1")
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_error_in_the_log_fails(self):
        block_outputs(self.prepared / "blocks")
        (self.prepared / "blocks.log").write_text("Error: unknown subckt: gm_cell\nTotal analysis time (seconds) = 1.5")
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_run_that_wrote_nothing_fails(self):
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_missing_rotation_record_fails(self):
        block_outputs(self.prepared / "blocks")
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_log_without_time_fails(self):
        block_outputs(self.prepared / "blocks")
        (self.prepared / "blocks.log").write_text("Note: no rusage\n")
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_rotator_that_never_turned_on_fails(self):
        block_outputs(self.prepared / "blocks", r_rot=2e9)
        rotation_outputs(self.prepared / "rotation")
        with self.assertRaises(records.RecordError):
            self.bench()

    def test_failing_reference_run_fails(self):
        block_outputs(self.prepared / "blocks")
        rotation_outputs(self.prepared / "rotation")
        (self.prepared / "reference.exit").write_text("1")
        # A deck of its own, since the real one includes the built phase generator
        deck = self.place / "reference.sp"
        deck.write_text("* whole circuit stand-in\n.end\n")
        with mock.patch.object(model, "REFERENCE", deck):
            with self.assertRaises(records.RecordError):
                self.bench()

    def test_missing_deck_fails(self):
        with mock.patch.object(model, "BLOCKS", self.place / "no_such_deck.sp"):
            with self.assertRaises(records.RecordError):
                self.bench()


class SweepTest(unittest.TestCase):
    """The datasheet's sweep, run apart from the bench in a folder where the bench has run."""

    def test_sweep_of_two_tones_puts_the_centre_above_the_image(self):
        with tempfile.TemporaryDirectory() as folder:
            model.write_params(Path(folder) / "model_params.txt", IDEAL)
            with mock.patch.object(model, "SWEEP", [-plan.CENTRE, plan.CENTRE]), mock.patch.object(model, "SWEEP_STOP", 30e-6):
                table = (model.write_sweep(folder)).read_text().split("\n")
        self.assertEqual(table[0], "f_hz,gain_db")
        image, centre = (float(line.split(",")[1]) for line in table[1:3])
        alpha = IDEAL["c_h"] / (IDEAL["c_h"] + IDEAL["c_r"])
        self.assertAlmostEqual(centre - image, 20 * math.log10((1 + alpha) / (1 - alpha)), delta=0.5)

    def test_folder_without_the_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                model.write_sweep(folder)


# Ideal switches and no leak, as the closed form has them
IDEAL = {"g": 40e-6, "r_out": 1e12, "c_r": 1.5e-12, "c_h": 8.5e-12, "c_x": 1e-18, "r_rot": 1.0, "r_con": 1.0,
         "c_r_narrow": 1.0e-12, "r_con_narrow": 1.0,
         "t_rot_on": 0.5, "t_rot_off": 0.5, "t_con_on": 0.5, "t_con_off": 0.5, "t_rst_on": 0.5, "t_rst_off": 0.5}


def closed_form(c_r, c_h=8.5e-12, g=40e-6):
    alpha1 = c_h / (c_h + c_r)
    return g / plan.UPDATE / c_r * (1 + alpha1) / (2 * alpha1) * plan.window(alpha1)


class ModelRunTest(unittest.TestCase):
    """The model itself through Icarus: its centre gain against the closed form and the loss from the
    rotator's drop, and parameter files that it must refuse."""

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
        model.write_params(params, IDEAL)
        time, y = self.runner.model("centre", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=15e-6)
        gain = model.settled_gain(time, y, 2e-3)
        self.assertAlmostEqual(20 * math.log10(gain / closed_form(1.5e-12)), 0.0, delta=0.1)
        self.assertFalse(self.runner.narrow["centre"].any())

    def test_narrow_mode_takes_its_own_c_r_from_the_update_after_narrow_rises(self):
        params = Path(self.folder.name) / "params.txt"
        model.write_params(params, IDEAL)
        time, y = self.runner.model("switch", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=32e-6, narrow=14e-6)
        narrow = self.runner.narrow["switch"]
        wide = model.settled_gain(time, y, 2e-3, window=(11e-6, 14e-6))
        settled = model.settled_gain(time, y, 2e-3, window=(28e-6, 32e-6))
        self.assertAlmostEqual(20 * math.log10(wide / closed_form(1.5e-12)), 0.0, delta=0.1)
        self.assertAlmostEqual(20 * math.log10(settled / closed_form(1.0e-12)), 0.0, delta=0.1)
        # Two synchroniser clocks, then the next end of PB
        first = time[np.argmax(narrow)]
        self.assertTrue(14.25e-6 < first <= 14.75e-6 and narrow[time > first].all() and not narrow[time < first].any())

    def test_narrow_decay_gives_the_narrow_pole(self):
        params = Path(self.folder.name) / "params.txt"
        model.write_params(params, IDEAL)
        found = {}
        for name, narrow in (("wide", None), ("narrow", 0.0)):
            time, y = self.runner.model(name, params, stop=model.DECAY_STOP, decay=model.DECAY_START, narrow=narrow)
            found[name] = model.decay_pole(time, y, model.DECAY_AT + 2 / plan.UPDATE)
        self.assertAlmostEqual(found["wide"], 8.5 / 10, delta=0.002)
        self.assertAlmostEqual(found["narrow"], 8.5 / 9.5, delta=0.002)

    def test_rotator_resistance_costs_what_c_r_carries_off(self):
        # At the end of PA, C_R sits above H by the current's drop across the rotator less its own
        # across the connect gate, and leaves with that excess less the share H keeps
        gains = []
        for r_rot, r_con in ((1.0, 1.0), (2000.0, 500.0)):
            params = Path(self.folder.name) / f"params_{r_rot:g}.txt"
            model.write_params(params, {**IDEAL, "r_rot": r_rot, "r_con": r_con})
            time, y = self.runner.model(f"r{r_rot:g}", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=8e-6)
            gains.append(model.settled_gain(time, y, 2e-3, window=(6e-6, 8e-6)))
        c_r, c_h = IDEAL["c_r"], IDEAL["c_h"]
        alpha1 = c_h / (c_h + c_r)
        excess = (c_h * 2000.0 - c_r * 500.0) / (c_h + c_r) * c_r * alpha1
        share = excess / (plan.UPDATE ** -1 * (1 + alpha1) / 2 * plan.window(alpha1))
        self.assertAlmostEqual(1 - gains[1] / gains[0], share, delta=0.05 * share)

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

    def test_pole_is_no_longer_a_parameter(self):
        params = Path(self.folder.name) / "params.txt"
        params.write_text("alpha1 = 0.85\n")
        with self.assertRaises(records.RecordError):
            self.runner.model("pole", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=2e-6)

    def test_zero_resistance_fails(self):
        params = Path(self.folder.name) / "params.txt"
        model.write_params(params, {**IDEAL, "r_rot": 0.0})
        with self.assertRaises(records.RecordError):
            self.runner.model("zero", params, [(plan.CENTRE, 2e-3, 0.0, False)], stop=2e-6)



# The model bench's parameter file at the typical corner, as it wrote it, with a header of comments
TYPICAL = Path(__file__).resolve().parent / "cases" / "model" / "params_tt.txt"


def typical_parameters():
    values = {}
    for line in TYPICAL.read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            values[name] = float(value)
    return values


class ShippedDefaultsTest(unittest.TestCase):
    """The model run with no parameter file, as a user receives it."""

    TONE = [(plan.CENTRE, 2e-3, 0.0, False)]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.place = Path(self.folder.name)
        self.runner = model.Runner(self.place)
        self.runner.compile()

    def tearDown(self):
        self.folder.cleanup()

    def run_both(self, values, narrow=None):
        params = self.place / "params.txt"
        model.write_params(params, values)
        runs = {"file": self.runner.model("file", params, self.TONE, stop=8e-6, narrow=narrow)}
        runs["shipped"] = self.runner.models({"shipped": dict(tones=self.TONE, stop=8e-6, narrow=narrow)}, None)["shipped"]
        return {name: model.settled_gain(*run, 2e-3, window=(6e-6, 8e-6)) for name, run in runs.items()}

    def test_typical_file_holds_every_parameter_that_the_bench_writes(self):
        self.assertEqual(set(typical_parameters()),
                         {"g", "r_out", "c_r", "c_h", "c_x", "r_rot", "r_con", "c_r_narrow", "r_con_narrow",
                          "t_rot_on", "t_rot_off", "t_con_on", "t_con_off", "t_rst_on", "t_rst_off"})

    def test_defaults_are_the_typical_corner_in_both_modes(self):
        for narrow in (None, 0.0):
            with self.subTest(narrow=narrow):
                gains = self.run_both(typical_parameters(), narrow)
                self.assertAlmostEqual(20 * math.log10(gains["shipped"] / gains["file"]), 0.0, delta=0.01)

    def test_a_parameter_file_overrides_the_defaults(self):
        # The typical corner's file with half its g: the gain is linear in g, so the file reads 6.02 dB less
        gains = self.run_both({**typical_parameters(), "g": typical_parameters()["g"] / 2})
        self.assertAlmostEqual(20 * math.log10(gains["file"] / gains["shipped"]), -6.02, delta=0.02)


if __name__ == "__main__":
    unittest.main()
