"""Counts of the phase generator's Icarus runs, read from logs as the testbenches write them."""

import tempfile
import unittest
from pathlib import Path

from tests import synthetic


def bench_log(failures, figures=True, closing=True, errors=None):
    lines = [f"error: ROT 1000 in phase {phase} at {3187.5 + 125 * phase:.1f} ns" for phase in range(errors if errors is not None else failures)]
    if figures:
        lines += ["centre_gain_db = 15.042", "expected_gain_db = 16.086", "image_db = 21.159",
                  "expected_image_db = 21.822", "narrow_gain_db = 19.347", "expected_narrow_gain_db = 20.136",
                  "narrow_image_db = 25.077", "expected_narrow_image_db = 25.063", "pole = 0.8526",
                  "expected_pole = 0.8526", "narrow_pole = 0.8943", "expected_narrow_pole = 0.8943",
                  "test_gain_db = 16.259", "expected_test_gain_db = 16.993", "simulated_us = 158.9"]
    lines += [f"failures = {failures}", "PASS" if failures == 0 else "FAIL: ROT 1000 in phase 2 at 3187.5 ns"]
    if closing:
        lines.append("end of bench_phasegen")
    return "\n".join(lines) + "\n"


def reset_log(unknown, failures=0, orders=42, closing=True):
    lines = [f"error: order 3 variant {variant}: unknown output at 340.1 ns (ROT 0001 PA x PB 1 PRE 1 TBEN 0 SEL 0000)"
             for variant in range(unknown)]
    lines += [f"orders = {orders}", f"unknown_outputs = {unknown}", f"failures = {failures}"]
    if closing:
        lines.append("end of reset_phasegen")
    return "\n".join(lines) + "\n"


def folder(rtl=None, gates=None, reset=None):
    place = Path(tempfile.mkdtemp())
    for name, text in (("bench_rtl.log", rtl), ("bench_gates.log", gates), ("reset_gates.log", reset)):
        if text is not None:
            (place / name).write_text(text)
    return place


class Counts(unittest.TestCase):
    def test_known_counts_add_up_and_stay_apart(self):
        place = folder(bench_log(3), bench_log(2, figures=False), reset_log(4, failures=1))
        code, figures = synthetic.measure("logic", place)
        self.assertEqual(code, 0)
        self.assertEqual(figures["failures"], 6)
        self.assertEqual(figures["failures_rtl"], 3)
        self.assertEqual(figures["failures_gates"], 2)
        self.assertEqual(figures["failures_reset"], 1)
        self.assertEqual(figures["unknown_outputs"], 4)
        self.assertEqual(figures["power_up_orders"], 42)
        self.assertAlmostEqual(figures["centre_gain_db"], 15.042)
        self.assertAlmostEqual(figures["image_db"], 21.159)
        self.assertAlmostEqual(figures["narrow_gain_db"], 19.347)
        self.assertAlmostEqual(figures["narrow_image_db"], 25.077)
        self.assertAlmostEqual(figures["narrow_pole"], 0.8943)
        self.assertAlmostEqual(figures["pole"], 0.8526)

    def test_clean_runs_read_zero(self):
        code, figures = synthetic.measure("logic", folder(bench_log(0), bench_log(0), reset_log(0)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["unknown_outputs"], 0)


class BadLogs(unittest.TestCase):
    def assertFails(self, place):
        code, figures = synthetic.measure("logic", place)
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)
        self.assertNotIn("unknown_outputs", figures)

    def test_missing_logs_fail(self):
        self.assertFails(folder(None, bench_log(0), reset_log(0)))
        self.assertFails(folder(bench_log(0), None, reset_log(0)))
        self.assertFails(folder(bench_log(0), bench_log(0), None))

    def test_empty_log_fails(self):
        self.assertFails(folder(bench_log(0), "", reset_log(0)))

    def test_cut_short_fails(self):
        self.assertFails(folder(bench_log(0, closing=False), bench_log(0), reset_log(0)))
        self.assertFails(folder(bench_log(0), bench_log(0), reset_log(0, closing=False)))
        text = bench_log(0)
        self.assertFails(folder(text.replace("failures = 0\n", ""), bench_log(0), reset_log(0)))
        self.assertFails(folder(bench_log(0), bench_log(0), reset_log(0).replace("unknown_outputs = 0\n", "")))

    def test_garbled_counts_fail(self):
        for count in ("x", "-1", "2.5", "", "1e3"):
            with self.subTest(count=count):
                self.assertFails(folder(bench_log(0).replace("failures = 0", f"failures = {count}"), bench_log(0), reset_log(0)))
                self.assertFails(folder(bench_log(0), bench_log(0), reset_log(0).replace("unknown_outputs = 0", f"unknown_outputs = {count}")))

    def test_count_given_twice_fails(self):
        self.assertFails(folder(bench_log(0).replace("failures = 0\n", "failures = 0\nfailures = 0\n"), bench_log(0), reset_log(0)))

    def test_error_lines_under_a_zero_count_fail(self):
        self.assertFails(folder(bench_log(0, errors=2), bench_log(0), reset_log(0)))
        self.assertFails(folder(bench_log(0), bench_log(0), reset_log(0).replace("orders = 42", "error: order 1 variant 0 did not finish\norders = 42")))

    def test_no_power_up_order_fails(self):
        self.assertFails(folder(bench_log(0), bench_log(0), reset_log(0, orders=0)))

    def test_run_without_compiled_simulations_fails(self):
        place = folder(bench_log(0), bench_log(0), reset_log(0))
        code, figures = synthetic.measure("logic", place, "--run")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_figure_that_is_not_a_number_fails(self):
        self.assertFails(folder(bench_log(0).replace("image_db = 21.159", "image_db = nan"), bench_log(0), reset_log(0)))
        self.assertFails(folder(bench_log(0).replace("narrow_pole = 0.8943", "narrow_pole = x"), bench_log(0), reset_log(0)))


if __name__ == "__main__":
    unittest.main()
