import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import datasheet, plan, records, spectral
from measure import filter as bench
from tests import synthetic
from tests.test_filter import lone_tone_gain, true_response

ALPHA = 9 / 10.5
ENABLE = 0.1e-6
RELEASE = 2.35e-6
AMPLITUDE = 5e-3


def filter_folder(**options):
    place = Path(tempfile.mkdtemp())
    synthetic.filter_record(place / "filter.txt", plan.TONES, **options)
    synthetic.filter_params(place / "filter_params.txt", plan.TONES)
    return place


def wakeup_folder(vcmi=None):
    place = Path(tempfile.mkdtemp())
    time, h, pa = synthetic.rotor(synthetic.tones([("centre", 1e6, AMPLITUDE)]), 30e-6, start=RELEASE)
    columns = {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": pa}
    if vcmi is not None:
        columns["vcmi"] = vcmi(time)
    synthetic.write(place / "wakeup.txt", columns)
    (place / "wakeup_params.txt").write_text(f"ten = {ENABLE:e}\namp = {AMPLITUDE:e}\n")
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

    def test_every_tone_sits_on_the_ideal_response(self):
        centre = spectral.db(synthetic.ideal_gain(frequency=plan.CENTRE))
        for name, frequency, gain_db in self.tones:
            if frequency < 0:
                continue
            expected = centre + spectral.db(true_response(frequency, ALPHA) / true_response(plan.CENTRE, ALPHA))
            self.assertAlmostEqual(gain_db, expected, delta=0.05, msg=name)

    def test_image_tones_read_their_lone_tone_gains(self):
        # On the lower side the synthetic rotor sits 0.09 dB off the continuous formula, so each image
        # tone is held to the same rotor's response to that tone alone
        for name, frequency, gain_db in self.tones:
            if frequency < 0:
                self.assertAlmostEqual(gain_db, spectral.db(lone_tone_gain(self.place, frequency)), delta=0.03, msg=name)

    def test_tones_keep_their_own_frequencies(self):
        self.assertEqual([(name, frequency) for name, frequency, _ in self.tones], [(name, frequency) for name, frequency, _ in plan.TONES])
        gains = {name: gain_db for name, _, gain_db in self.tones}
        # The image lies about 22 dB under the channel, not above it
        self.assertGreater(gains["inband_0p95"] - gains["image"], 20)

    def test_figures_are_the_same_with_the_gains(self):
        table = records.read(self.place / "filter.txt")
        figures, _ = bench.analyse(table, 18e-6, with_gains=True)
        self.assertEqual(figures, bench.analyse(table, 18e-6))

    def test_half_the_transconductance_lowers_every_tone_6_db(self):
        half = datasheet.tone_response(filter_folder(g=(20e-6,) * 4))
        for (name, _, full_db), (_, _, half_db) in zip(self.tones, half):
            self.assertAlmostEqual(full_db - half_db, 6.02, delta=0.05, msg=name)

    def test_missing_record_or_plan_fails(self):
        for missing in ("filter.txt", "filter_params.txt"):
            place = filter_folder()
            (place / missing).unlink()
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

    def test_missing_sweep_fails(self):
        with self.assertRaises(records.RecordError):
            datasheet.model_sweep(self.folder / "model_sweep.csv")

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


class WakeupRecord(unittest.TestCase):
    def test_gain_trace_follows_the_pole_from_the_release(self):
        trace, figures = datasheet.wakeup_record(wakeup_folder())
        # The first end of PB comes before any charge, and n updates later the gain is 1 - alpha^n of final
        self.assertAlmostEqual(trace["gain_times"][0], RELEASE - 2e-9 - ENABLE, delta=1e-9)
        for n in range(1, 6):
            self.assertAlmostEqual(trace["gain_db"][n], 20 * math.log10(1 - ALPHA ** n), delta=0.1)
        self.assertAlmostEqual(np.mean(trace["gain_db"][-16:]), 0.0, delta=0.05)
        self.assertGreater(figures["gain_settle_us"], trace["gain_times"][5] * 1e6)

    def test_common_mode_trace_starts_at_en(self):
        trace, _ = datasheet.wakeup_record(wakeup_folder())
        self.assertAlmostEqual(trace["cm_times"][0], 0.0, delta=1e-12)
        self.assertAlmostEqual(trace["final_cm"], synthetic.VCM, delta=1e-6)

    def test_vcmi_is_carried_when_recorded(self):
        trace, figures = datasheet.wakeup_record(wakeup_folder(vcmi=lambda t: 0.7 + 0.5 * (t > 1e-6)))
        self.assertAlmostEqual(trace["vcmi"].max(), figures["vcmi_peak_v"], delta=1e-9)
        self.assertAlmostEqual(trace["vcmi_times"][0], -ENABLE, delta=1e-12)
        self.assertNotIn("vcmi", datasheet.wakeup_record(wakeup_folder())[0])

    def test_missing_or_garbled_parameters_fail(self):
        place = wakeup_folder()
        (place / "wakeup_params.txt").write_text("ten = 1e-7\n")
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(place)
        (place / "wakeup_params.txt").unlink()
        with self.assertRaises(records.RecordError):
            datasheet.wakeup_record(place)


if __name__ == "__main__":
    unittest.main()
