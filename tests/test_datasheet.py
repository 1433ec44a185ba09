import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import datasheet, model, plan, records, spectral, wakeup
from measure import filter as bench
from tests import synthetic
from tests.test_filter import lone_tone_gain, true_response
from tests.test_model import IDEAL, closed_form
from tests.test_wakeup import AMPLITUDE, ENABLE, RELEASE, mode_record

ALPHA = 9 / 10.5
ALPHA_NARROW = 9 / 10
C_R_NARROW = 1e-12
TIMING = {"tflip": 18e-6, "tnarrow": 30e-6, "tflip2": 45e-6}
CHANGE = 20.5e-6
MODES = {"wide": (ALPHA, 1.5e-12), "narrow": (ALPHA_NARROW, C_R_NARROW)}


def expected_db(mode, frequency):
    """Gain of the ideal rotor in one mode: the centre gain formula and the exact pass-band around it."""
    alpha, c_r = MODES[mode]
    return spectral.db(synthetic.ideal_gain(c_r=c_r, frequency=plan.CENTRE) * true_response(frequency, alpha) / true_response(plan.CENTRE, alpha))


def filter_folder(**options):
    """The filter bench's two-mode record: C_R drops from 1.5 to 1.0 pF at tnarrow."""
    place = Path(tempfile.mkdtemp())
    synthetic.filter_record(place / "filter.txt", plan.TONES, flip=TIMING["tflip"], restore=TIMING["tflip2"], length=60e-6,
                            narrow_at=TIMING["tnarrow"], c_r_narrow=C_R_NARROW, **options)
    synthetic.filter_params(place / "filter_params.txt", plan.TONES, flip=TIMING["tflip"], narrow=TIMING["tnarrow"],
                            restore=TIMING["tflip2"])
    return place


def wakeup_folder(vcmi=None, tmode=CHANGE):
    """Both wake-up records: A wakes wide and goes narrow at tmode, B wakes narrow and goes wide."""
    place = Path(tempfile.mkdtemp())
    for name, first, then, length in (("wakeup.txt", 1.5e-12, C_R_NARROW, 32.5e-6), ("wakeup_narrow.txt", C_R_NARROW, 1.5e-12, 30.5e-6)):
        table = mode_record(first, then, change=CHANGE, length=length)
        if vcmi is not None:
            table["vcmi"] = vcmi(table["time"])
        synthetic.write(place / name, table)
    (place / "wakeup_params.txt").write_text(f"ten = {ENABLE:e}\ntmode = {tmode:e}\namp = {AMPLITUDE:e}\nvdd = 1.8\n")
    return place


def sweep(path, text):
    path = Path(path)
    path.write_text(text)
    return path


class ToneResponse(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.place = filter_folder()
        cls.tones = datasheet.tone_response(cls.place)
        cls.gains = {mode: {name: gain_db for name, _, gain_db in tones} for mode, tones in cls.tones.items()}

    def test_both_modes_keep_the_plan_tones(self):
        self.assertEqual(sorted(self.tones), ["narrow", "wide"])
        for mode, tones in self.tones.items():
            self.assertEqual([(name, frequency) for name, frequency, _ in tones], [(name, frequency) for name, frequency, _ in plan.TONES], msg=mode)

    def test_upper_tones_sit_on_the_ideal_response_of_their_mode(self):
        for mode in MODES:
            for name, frequency, gain_db in self.tones[mode]:
                if frequency > 0:
                    self.assertAlmostEqual(gain_db, expected_db(mode, frequency), delta=0.05, msg=f"{mode} {name}")

    def test_narrow_tones_rise_by_the_step_of_the_modes(self):
        # A swapped mode reads each step with the other sign
        for name, frequency in (("inband_0p95", 0.95e6), ("inband_1p15", 1.15e6)):
            step = expected_db("narrow", frequency) - expected_db("wide", frequency)
            self.assertGreater(step, 0.5, msg=name)
            self.assertAlmostEqual(self.gains["narrow"][name] - self.gains["wide"][name], step, delta=0.08, msg=name)

    def test_image_tones_read_their_lone_tone_gains(self):
        # On the lower side the synthetic rotor sits 0.09 dB off the continuous formula, so each image
        # tone is held to the same rotor's response to that tone alone
        for mode, (_, c_r) in MODES.items():
            for name, frequency, gain_db in self.tones[mode]:
                if frequency < 0:
                    self.assertAlmostEqual(gain_db, spectral.db(lone_tone_gain(self.place, frequency, c_r)), delta=0.03, msg=f"{mode} {name}")
        # The image lies about 22 dB under the channel, not above it
        self.assertGreater(self.gains["wide"]["inband_0p95"] - self.gains["wide"]["image"], 20)

    def test_figures_are_exactly_those_of_the_filter_bench(self):
        table = records.read(self.place / "filter.txt")
        figures, _ = datasheet.mode_gains(table, TIMING)
        self.assertEqual(figures, bench.analyse_modes(table, TIMING))

    def test_half_the_transconductance_lowers_every_tone_6_db(self):
        half = datasheet.tone_response(filter_folder(g=(20e-6,) * 4))
        for mode in self.tones:
            for (name, _, full_db), (_, _, half_db) in zip(self.tones[mode], half[mode]):
                self.assertAlmostEqual(full_db - half_db, 6.02, delta=0.05, msg=f"{mode} {name}")

    def test_missing_record_or_plan_fails(self):
        for missing in ("filter.txt", "filter_params.txt"):
            place = filter_folder()
            (place / missing).unlink()
            with self.assertRaises(records.RecordError, msg=missing):
                datasheet.tone_response(place)

    def test_plan_without_the_mode_times_fails(self):
        place = filter_folder()
        synthetic.filter_params(place / "filter_params.txt", plan.TONES)
        with self.assertRaises(records.RecordError):
            datasheet.tone_response(place)

    def test_garbled_record_fails(self):
        place = filter_folder()
        lines = (place / "filter.txt").read_text().split("\n")
        lines[500] = lines[500].replace("e-", "x-", 1)
        (place / "filter.txt").write_text("\n".join(lines))
        with self.assertRaises(records.RecordError):
            datasheet.tone_response(place)

    def test_times_out_of_order_fail(self):
        table = records.read(self.place / "filter.txt")
        for timing in (dict(TIMING, tnarrow=10e-6), dict(TIMING, tflip2=25e-6)):
            with self.assertRaises(records.RecordError):
                datasheet.mode_gains(table, timing)

    def test_record_of_one_mode_fails(self):
        place = Path(tempfile.mkdtemp())
        synthetic.filter_record(place / "filter.txt", plan.TONES)
        synthetic.filter_params(place / "filter_params.txt", plan.TONES, narrow=TIMING["tnarrow"], restore=TIMING["tflip2"])
        with self.assertRaises(records.RecordError):
            datasheet.tone_response(place)


class ModelSweep(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        grid = np.linspace(-2e6, 2e6, 81)
        self.rows = "".join(f"{f:.6g},{-abs(f - 1e6) * 1e-5:.6g}\n" for f in grid)

    def test_sweep_reads_as_written(self):
        frequency, gain = datasheet.model_sweep(sweep(self.folder / "model_sweep.csv", "f_hz,gain_db\n" + self.rows))
        self.assertEqual(len(frequency), 81)
        self.assertEqual((frequency[0], frequency[-1]), (-2e6, 2e6))
        self.assertAlmostEqual(gain[np.argmin(abs(frequency - 1e6))], 0.0, places=9)
        self.assertAlmostEqual(gain[0], -30.0, places=6)

    def test_each_mode_reads_its_own_sweep(self):
        grid = np.linspace(-2e6, 2e6, 81)
        for mode, peak in (("wide", 17.0), ("narrow", 20.0)):
            rows = "".join(f"{f:.6g},{peak - abs(f - 1e6) * 1e-5:.6g}\n" for f in grid)
            sweep(self.folder / datasheet.SWEEP_FILES[mode], "f_hz,gain_db\n" + rows)
        curves = datasheet.model_sweeps(self.folder)
        self.assertAlmostEqual(curves["wide"][1].max(), 17.0, places=6)
        self.assertAlmostEqual(curves["narrow"][1].max(), 20.0, places=6)
        self.assertEqual(datasheet.SWEEP_FILES, {"wide": "model_sweep.csv", "narrow": "model_sweep_narrow.csv"})

    def test_missing_sweep_fails(self):
        with self.assertRaises(records.RecordError):
            datasheet.model_sweep(self.folder / "model_sweep.csv")
        # The wide sweep alone is not enough
        sweep(self.folder / "model_sweep.csv", "f_hz,gain_db\n" + self.rows)
        with self.assertRaises(records.RecordError):
            datasheet.model_sweeps(self.folder)

    def test_wrong_header_fails(self):
        for header in ("gain_db,f_hz\n", "f,gain\n", ""):
            with self.assertRaises(records.RecordError, msg=header):
                datasheet.model_sweep(sweep(self.folder / "model_sweep.csv", header + self.rows))

    def test_garbled_or_cut_rows_fail(self):
        for broken in ("1e6,garbage\n", "1e6\n", "1e6,nan\n", "1e6,2,3\n"):
            text = "f_hz,gain_db\n" + self.rows + broken
            with self.assertRaises(records.RecordError, msg=broken):
                datasheet.model_sweep(sweep(self.folder / "model_sweep.csv", text))

    def test_frequencies_out_of_order_fail(self):
        lines = self.rows.splitlines(keepends=True)
        lines[10], lines[11] = lines[11], lines[10]
        with self.assertRaises(records.RecordError):
            datasheet.model_sweep(sweep(self.folder / "model_sweep.csv", "f_hz,gain_db\n" + "".join(lines)))

    def test_sweep_short_of_the_tones_fails(self):
        # From 0 Hz up, the image tones have no curve
        upper = "".join(f"{f:.6g},0\n" for f in np.linspace(0, 2e6, 41))
        with self.assertRaises(records.RecordError):
            datasheet.model_sweep(sweep(self.folder / "model_sweep.csv", "f_hz,gain_db\n" + upper))


class ModelSweepRun(unittest.TestCase):
    """Both of the model's sweeps through Icarus, with two tones and the ideal parameters."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        model.write_params(Path(cls.folder.name) / "model_params.txt", IDEAL)
        with mock.patch.object(model, "SWEEP", [-plan.CENTRE, plan.CENTRE]), mock.patch.object(model, "SWEEP_STOP", 30e-6):
            cls.written = model.write_sweep(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_each_mode_has_its_own_centre_gain_and_image(self):
        self.assertEqual(self.written, Path(self.folder.name) / "model_sweep.csv")
        for mode, c_r in (("wide", IDEAL["c_r"]), ("narrow", IDEAL["c_r_narrow"])):
            lines = (Path(self.folder.name) / model.SWEEP_FILES[mode]).read_text().split("\n")
            self.assertEqual(lines[0], "f_hz,gain_db")
            image, centre = (float(line.split(",")[1]) for line in lines[1:3])
            alpha = IDEAL["c_h"] / (IDEAL["c_h"] + c_r)
            # 3.3 dB of gain and 3.3 dB of image apart, so a swapped sweep fails both
            self.assertAlmostEqual(centre, spectral.db(closed_form(c_r)), delta=0.1, msg=mode)
            self.assertAlmostEqual(centre - image, 20 * math.log10((1 + alpha) / (1 - alpha)), delta=0.2, msg=mode)

    def test_folder_without_the_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                model.write_sweep(folder)


class WakeupRecord(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.place = wakeup_folder()
        cls.found = datasheet.wakeup_record(cls.place)

    def test_each_gain_trace_follows_its_own_pole_from_the_release(self):
        # The first end of PB comes before any charge, and n updates later the gain is 1 - alpha^n of final
        for mode, (alpha, _) in MODES.items():
            trace, _ = self.found[mode]
            self.assertAlmostEqual(trace["gain_times"][0], RELEASE - 2e-9 - ENABLE, delta=1e-9, msg=mode)
            for n in range(1, 6):
                self.assertAlmostEqual(trace["gain_db"][n], 20 * math.log10(1 - alpha ** n), delta=0.1, msg=f"{mode} {n}")
            self.assertAlmostEqual(np.mean(trace["gain_db"][-16:]), 0.0, delta=0.05, msg=mode)
        # Three updates in, the poles are 1.3 dB apart
        self.assertLess(self.found["narrow"][0]["gain_db"][3], self.found["wide"][0]["gain_db"][3] - 1.0)

    def test_records_stop_at_the_change_of_mode(self):
        for mode, (trace, figures) in self.found.items():
            self.assertAlmostEqual(figures["record_us"], (CHANGE - ENABLE) * 1e6, delta=1e-6, msg=mode)
            self.assertLessEqual(trace["gain_times"][-1], CHANGE - ENABLE, msg=mode)
        # Each final gain is its own mode's, with no part of the other mode in the final window
        step = 20 * math.log10(synthetic.ideal_gain(c_r=C_R_NARROW) / synthetic.ideal_gain(c_r=1.5e-12))
        self.assertAlmostEqual(self.found["narrow"][1]["final_gain_db"] - self.found["wide"][1]["final_gain_db"], step, delta=0.05)

    def test_figures_are_those_of_the_wakeup_bench(self):
        place = self.place
        figures = wakeup.modes(records.read(place / "wakeup.txt"), records.read(place / "wakeup_narrow.txt"), ENABLE, CHANGE, AMPLITUDE)
        for name in ("gain_settle_us", "cm_settle_us", "final_gain_db"):
            self.assertEqual(self.found["wide"][1][name], figures[name], msg=name)
            self.assertEqual(self.found["narrow"][1][name], figures[f"narrow_{name}"], msg=name)
        self.assertGreater(self.found["narrow"][1]["gain_settle_us"], self.found["wide"][1]["gain_settle_us"] + 0.5)

    def test_common_mode_trace_starts_at_en(self):
        for mode, (trace, _) in self.found.items():
            self.assertAlmostEqual(trace["cm_times"][0], 0.0, delta=1e-12, msg=mode)
            self.assertAlmostEqual(trace["final_cm"], synthetic.VCM, delta=1e-6, msg=mode)

    def test_vcmi_is_carried_when_recorded(self):
        found = datasheet.wakeup_record(wakeup_folder(vcmi=lambda t: 0.7 + 0.5 * (t > 1e-6)))
        for mode, (trace, figures) in found.items():
            self.assertAlmostEqual(trace["vcmi"].max(), figures["vcmi_peak_v"], delta=1e-9, msg=mode)
            self.assertAlmostEqual(trace["vcmi_times"][0], -ENABLE, delta=1e-12, msg=mode)
            self.assertLessEqual(trace["vcmi_times"][-1], CHANGE - ENABLE, msg=mode)
            self.assertNotIn("vcmi", self.found[mode][0])

    def test_missing_or_garbled_parameters_fail(self):
        place = wakeup_folder()
        (place / "wakeup_params.txt").write_text(f"ten = {ENABLE:e}\namp = {AMPLITUDE:e}\n")
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(place)
        (place / "wakeup_params.txt").write_text(f"ten = {ENABLE:e}\ntmode = soon\namp = {AMPLITUDE:e}\n")
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(place)
        (place / "wakeup_params.txt").unlink()
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(place)

    def test_missing_or_garbled_record_fails(self):
        for name in ("wakeup.txt", "wakeup_narrow.txt"):
            place = wakeup_folder()
            (place / name).unlink()
            with self.assertRaises(records.RecordError, msg=name):
                datasheet.wakeup_record(place)
            place = wakeup_folder()
            (place / name).write_text((place / name).read_text()[:-40] + "garbage\n")
            with self.assertRaises(records.RecordError, msg=name):
                datasheet.wakeup_record(place)

    def test_change_after_the_records_end_fails(self):
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(wakeup_folder(tmode=40e-6))


if __name__ == "__main__":
    unittest.main()
