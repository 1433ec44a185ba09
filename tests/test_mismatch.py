import tempfile
import unittest
from pathlib import Path

from measure import mismatch, records
from tests import synthetic

CORNER = "tt_027C_1v80"


def bench_folder(values):
    """One CORNER_sample_N folder for each dict of figures, with post.log as the sign-off tool leaves it."""
    place = Path(tempfile.mkdtemp())
    for number, figures in enumerate(values, start=1):
        run = place / f"{CORNER}_sample_{number}"
        run.mkdir()
        (run / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    # The nominal run beside the samples is not a sample
    (place / CORNER).mkdir()
    (place / CORNER / "post.log").write_text("gain_db = 99\nimage_db = 1\nimage_mirror_db = 1\npredict_error_db = 9\n")
    return place


def filter_figures(gain, image, mirror, narrow=None):
    """A sample's figures; narrow = (gain, image, mirror) adds the narrow mode's."""
    figures = {"gain_db": gain, "image_db": image, "image_mirror_db": mirror, "bw_khz": 204.0}
    if narrow:
        figures.update({"narrow_gain_db": narrow[0], "narrow_image_db": narrow[1], "narrow_image_mirror_db": narrow[2]})
    return figures


class Mismatch(unittest.TestCase):
    def test_worst_image_and_mirror_in_either_order(self):
        first, second = filter_figures(15.9, 21.5, 40.0), filter_figures(15.7, 22.3, 33.0)
        for order in ((first, second), (second, first)):
            summary = mismatch.filter_summary(mismatch.samples(bench_folder(order), CORNER))
            self.assertEqual(summary["filter_samples"], 2)
            self.assertAlmostEqual(summary["image_worst_db"], 21.5)
            self.assertAlmostEqual(summary["mirror_worst_db"], 33.0)
            self.assertEqual(summary["image_worst_sample"], 1 if order[0] is first else 2)
            self.assertAlmostEqual(summary["gain_spread_db"], 0.2, places=9)
            self.assertAlmostEqual(summary["gain_min_db"], 15.7)

    def test_each_mode_has_its_own_worst_sample(self):
        first = filter_figures(15.9, 21.5, 40.0, narrow=(19.3, 26.1, 31.0))
        second = filter_figures(15.7, 22.3, 33.0, narrow=(19.2, 25.2, 35.0))
        for order in ((first, second), (second, first)):
            figures = mismatch.samples(bench_folder(order), CORNER)
            summary = dict(mismatch.filter_summary(figures), **mismatch.filter_summary(figures, "narrow_"))
            self.assertAlmostEqual(summary["image_worst_db"], 21.5)
            self.assertAlmostEqual(summary["narrow_image_worst_db"], 25.2)
            self.assertAlmostEqual(summary["narrow_mirror_worst_db"], 31.0)
            self.assertEqual(summary["narrow_image_worst_sample"], 2 if order[0] is first else 1)
        with self.assertRaises(records.RecordError):
            mismatch.filter_summary(mismatch.samples(bench_folder([filter_figures(15.9, 21.5, 40.0)]), CORNER), "narrow_")

    def test_narrow_prediction_error_keeps_its_sign(self):
        errors = [{"predict_error_db": 0.1, "narrow_predict_error_db": -0.4}, {"predict_error_db": -0.3, "narrow_predict_error_db": 0.2}]
        summary = mismatch.testmode_summary(mismatch.samples(bench_folder(errors), CORNER), "narrow_")
        self.assertAlmostEqual(summary["narrow_predict_error_worst_db"], -0.4)

    def test_prediction_error_farthest_from_zero_keeps_its_sign(self):
        for errors, worst in (((0.1, -0.3, 0.2), -0.3), ((-0.1, 0.3, -0.2), 0.3)):
            summary = mismatch.testmode_summary(mismatch.samples(bench_folder([{"predict_error_db": e} for e in errors]), CORNER))
            self.assertAlmostEqual(summary["predict_error_worst_db"], worst)
            self.assertEqual(summary["testmode_samples"], 3)

    def test_no_samples_fail(self):
        with self.assertRaises(records.RecordError):
            mismatch.samples(Path(tempfile.mkdtemp()), CORNER)

    def test_missing_figure_or_garbled_log_fails(self):
        with self.assertRaises(records.RecordError):
            mismatch.filter_summary(mismatch.samples(bench_folder([{"gain_db": 15.0}]), CORNER))
        place = bench_folder([filter_figures(15.9, 21.5, 40.0)])
        (place / f"{CORNER}_sample_1" / "post.log").write_text("gain_db = 15.9\nimage_db: 21\n")
        with self.assertRaises(records.RecordError):
            mismatch.samples(place, CORNER)

    def test_command_line(self):
        place = bench_folder([filter_figures(15.9, 21.5, 40.0, (19.3, 26.1, 31.0)), filter_figures(15.7, 22.3, 33.0, (19.2, 25.2, 35.0))])
        code, figures = synthetic.measure("mismatch", "--filter", place, "--corner", CORNER)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["image_worst_db"], 21.5)
        self.assertAlmostEqual(figures["narrow_image_worst_db"], 25.2)
        code, _ = synthetic.measure("mismatch", "--corner", CORNER)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
