import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from measure import flow, records

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent

# Sums of stage_times.txt
RUN_S = 55.64
CPU_S = 74.06


def lay_out(folder, route="5_2_route.log", drc=None, finish="6_finish.rpt", slack="6_corner_slack.rpt",
            bench="bench_routed.log", reset="reset_routed.log", equiv="equiv.log"):
    """A run folder in the flow's layout, from the case files, with the routed netlist's logs."""
    tail = Path("sky130hd") / "phasegen" / "base"
    logs, reports, results = (folder / part / tail for part in ("logs", "reports", "results"))
    for place in (logs, reports, results):
        place.mkdir(parents=True)
    routed = folder / flow.ROUTED
    routed.mkdir()
    for case, name in ((bench, flow.ROUTED_BENCH_LOG), (reset, flow.ROUTED_RESET_LOG), (equiv, flow.EQUIV_LOG)):
        shutil.copy(CASES / "routed" / case, routed / name)
    # Each stage log closes with its time line, the route log after its excerpt
    for line in (CASES / "stage_times.txt").read_text().splitlines():
        stage, time_line = line.split(" ", 1)
        body = (CASES / route).read_text() if stage == "5_2_route" else f"stage {stage}\n"
        (logs / f"{stage}.log").write_text(f"{body}{time_line}\n")
    shutil.copy(CASES / "6_report.json", logs / "6_report.json")
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    for name in ("6_final.odb", "6_final.gds"):
        (results / name).write_text("")
    return logs, reports, results


class Flow(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_known_answer(self):
        lay_out(self.folder)
        figures = flow.analyse(self.folder)
        self.assertAlmostEqual(figures["setup_slack_ns"], 70.142, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.112, places=6)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 70.142, places=6)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 73.278, places=6)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.579, places=6)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], 0.112, places=6)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["cells"], 72)
        self.assertEqual(figures["die_area_um2"], 2500)
        self.assertAlmostEqual(figures["run_s"], RUN_S, places=6)
        self.assertAlmostEqual(figures["cpu_s"], CPU_S, places=6)
        self.assertEqual(figures["routed_failures"], 0)
        self.assertEqual(figures["routed_unknown_outputs"], 0)
        self.assertEqual(figures["routed_power_up_orders"], 42)
        self.assertEqual((figures["routed_equiv_proven"], figures["routed_equiv_unproven"]), (21, 0))

    def test_violations_add_up(self):
        # 6 routing violations, 1 antenna net with 2 pins, 2 slew and 1 hold count in the final report
        lay_out(self.folder, route="5_2_route_violations.log", drc="5_route_drc_violations.rpt",
                finish="6_finish_violations.rpt")
        figures = flow.analyse(self.folder)
        self.assertEqual(figures["drc_violations"], 6)
        self.assertEqual(figures["antenna_violations"], 3)
        self.assertEqual(figures["final_report_violations"], 3)
        self.assertEqual(figures["violations"], 12)

    def test_worst_corner_either_way(self):
        for name in ("6_corner_slack_slow_worse.rpt", "6_corner_slack_fast_worse.rpt"):
            worst = flow.corner_slack((CASES / name).read_text())
            setup = min(worst[corner, "max"] for corner in flow.CORNERS)
            hold = min(worst[corner, "min"] for corner in flow.CORNERS)
            self.assertEqual(setup, 12.5, name)
            self.assertEqual(hold, -0.15, name)
        slow = flow.corner_slack((CASES / "6_corner_slack_slow_worse.rpt").read_text())
        fast = flow.corner_slack((CASES / "6_corner_slack_fast_worse.rpt").read_text())
        self.assertEqual((slow["slow", "max"], slow["fast", "max"]), (12.5, 40.25))
        self.assertEqual((fast["slow", "max"], fast["fast", "max"]), (40.25, 12.5))
        self.assertEqual((slow["slow", "min"], slow["fast", "min"]), (-0.15, 0.3))
        self.assertEqual((fast["slow", "min"], fast["fast", "min"]), (0.3, -0.15))

    def test_worst_corner_through_the_run(self):
        for name in ("6_corner_slack_slow_worse.rpt", "6_corner_slack_fast_worse.rpt"):
            with self.subTest(name=name):
                folder = self.folder / name
                logs, _, _ = lay_out(folder, slack=name)
                metrics = json.loads((logs / "6_report.json").read_text())
                metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"] = 12.5003, -0.1502
                (logs / "6_report.json").write_text(json.dumps(metrics))
                figures = flow.analyse(folder)
                self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (12.5, -0.15))

    def test_elapsed_with_hours(self):
        self.assertAlmostEqual(flow.seconds("1:02:03.50"), 3723.5)
        self.assertAlmostEqual(flow.seconds("0:12.05"), 12.05)
        with self.assertRaises(records.RecordError):
            flow.seconds("12.05")

    def test_missing_files_fail(self):
        for part, name in (("reports", "6_corner_slack.rpt"), ("reports", "6_finish.rpt"), ("reports", "5_route_drc.rpt"),
                           ("logs", "6_report.json"), ("logs", "5_2_route.log"), ("results", "6_final.gds")):
            with self.subTest(name=name):
                folder = self.folder / name
                logs, reports, results = lay_out(folder)
                ({"logs": logs, "reports": reports, "results": results}[part] / name).unlink()
                with self.assertRaises(records.RecordError):
                    flow.analyse(folder)

    def test_flow_stopped_early(self):
        logs, _, _ = lay_out(self.folder)
        (logs / "6_report.log").unlink()
        with self.assertRaisesRegex(records.RecordError, "stopped early"):
            flow.analyse(self.folder)

    def test_stage_without_time_line(self):
        logs, _, _ = lay_out(self.folder)
        (logs / "4_1_cts.log").write_text("[INFO CTS-0001] Running clock tree synthesis\n")
        with self.assertRaisesRegex(records.RecordError, "did not finish"):
            flow.analyse(self.folder)

    def test_failed_stage(self):
        logs, _, _ = lay_out(self.folder)
        text = (logs / "6_1_merge.log").read_text()
        (logs / "6_1_merge.log").write_text("Command exited with non-zero status 1\n" + text)
        with self.assertRaisesRegex(records.RecordError, "failed"):
            flow.analyse(self.folder)

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(records.RecordError, "not read"):
            flow.corner_slack((CASES / "6_corner_slack_garbled.rpt").read_text())

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(records.RecordError, "corner fast"):
            flow.corner_slack((CASES / "6_corner_slack_no_fast.rpt").read_text())

    def test_unconstrained_section_fails(self):
        text = (CASES / "6_corner_slack.rpt").read_text().replace("CLK                                     0.112\n", "")
        text = text.replace("asynchronous                            0.351\n", "")
        with self.assertRaisesRegex(records.RecordError, "no constrained path"):
            flow.corner_slack(text)

    def test_slack_against_the_flow_metrics(self):
        logs, _, _ = lay_out(self.folder)
        metrics = json.loads((logs / "6_report.json").read_text())
        metrics["finish__timing__hold__ws"] = 0.224
        (logs / "6_report.json").write_text(json.dumps(metrics))
        with self.assertRaisesRegex(records.RecordError, "differs"):
            flow.analyse(self.folder)

    def test_garbled_metrics_fail(self):
        logs, _, _ = lay_out(self.folder)
        (logs / "6_report.json").write_text((CASES / "6_report.json").read_text()[:200])
        with self.assertRaisesRegex(records.RecordError, "not JSON"):
            flow.analyse(self.folder)

    def test_route_report_must_list_the_violations(self):
        lay_out(self.folder, route="5_2_route_violations.log", finish="6_finish_violations.rpt")
        with self.assertRaisesRegex(records.RecordError, "lists 0"):
            flow.analyse(self.folder)

    def test_route_log_without_antenna_check(self):
        logs, _, _ = lay_out(self.folder)
        text = (logs / "5_2_route.log").read_text()
        (logs / "5_2_route.log").write_text("\n".join(line for line in text.split("\n") if "ANT-" not in line))
        with self.assertRaisesRegex(records.RecordError, "antenna"):
            flow.analyse(self.folder)

    def test_final_report_without_a_count(self):
        _, reports, _ = lay_out(self.folder)
        text = (CASES / "6_finish.rpt").read_text()
        (reports / "6_finish.rpt").write_text(text.replace("max cap violation count 0", "max cap violation count"))
        with self.assertRaisesRegex(records.RecordError, "max cap"):
            flow.analyse(self.folder)

    def test_routed_counts_add_up_and_stay_apart(self):
        # 3 bench failures, and 1 reset failure beside 2 unknown outputs
        lay_out(self.folder, bench="bench_routed_failures.log", reset="reset_routed_unknown.log")
        figures = flow.analyse(self.folder)
        self.assertEqual(figures["routed_failures"], 4)
        self.assertEqual(figures["routed_failures_bench"], 3)
        self.assertEqual(figures["routed_failures_reset"], 1)
        self.assertEqual(figures["routed_unknown_outputs"], 2)

    def test_unproven_points_are_counted(self):
        # The rotation reversed in the synthesised netlist: the four ROT outputs stay unproven
        lay_out(self.folder, equiv="equiv_unproven.log")
        figures = flow.analyse(self.folder)
        self.assertEqual((figures["routed_equiv_proven"], figures["routed_equiv_unproven"]), (17, 4))

    def test_missing_routed_logs_fail(self):
        for name in (flow.ROUTED_BENCH_LOG, flow.ROUTED_RESET_LOG, flow.EQUIV_LOG):
            with self.subTest(name=name):
                folder = self.folder / name
                lay_out(folder)
                (folder / flow.ROUTED / name).unlink()
                with self.assertRaisesRegex(records.RecordError, name):
                    flow.analyse(folder)

    def test_garbled_routed_logs_fail(self):
        edits = ((flow.ROUTED_BENCH_LOG, "failures = 0", "failures = none"),
                 (flow.ROUTED_BENCH_LOG, "end of bench_phasegen\n", ""),
                 (flow.ROUTED_RESET_LOG, "unknown_outputs = 0", "unknown_outputs = 0.5"),
                 (flow.ROUTED_RESET_LOG, "orders = 42", "orders = 0"),
                 (flow.ROUTED_RESET_LOG, "failures = 0\n", "failures = 0\nfailures = 0\n"),
                 (flow.ROUTED_RESET_LOG, "orders = 42", "error: order 1 variant 0 did not finish\norders = 42"))
        for number, (name, old, new) in enumerate(edits):
            with self.subTest(name=name, new=new):
                folder = self.folder / str(number)
                lay_out(folder)
                log = folder / flow.ROUTED / name
                text = log.read_text()
                self.assertIn(old, text)
                log.write_text(text.replace(old, new, 1))
                with self.assertRaises(records.RecordError):
                    flow.analyse(folder)

    def test_equivalence_log_must_be_whole(self):
        text = (CASES / "routed" / "equiv.log").read_text()
        self.assertEqual(flow.equivalence(text), (21, 0))
        cut = text[:text.index("15. Executing EQUIV_STATUS pass.")]
        unpaired = "\n".join(line for line in text.split("\n") if not line.startswith("Presumably equivalent wires: ROT_gold"))
        no_mode = "\n".join(line for line in text.split("\n") if not line.startswith("Presumably equivalent wires: NAR_gold"))
        miscounted = text.replace("Found 21 $equiv cells in equiv:", "Found 23 $equiv cells in equiv:")
        garbled = text.replace("Of those cells 21 are proven and 0 are unproven.", "Of those cells 21 are proven and O are unproven.")
        for name, case in (("cut", cut), ("unpaired", unpaired), ("no_mode", no_mode), ("miscounted", miscounted), ("garbled", garbled)):
            with self.subTest(name=name):
                with self.assertRaises(records.RecordError):
                    flow.equivalence(case)

    def test_run_without_compiled_simulations_fails(self):
        lay_out(self.folder)
        done = subprocess.run([sys.executable, "-m", "measure.flow", str(self.folder), "--run"], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("routed_failures", done.stdout)

    def test_command_line(self):
        lay_out(self.folder)
        done = subprocess.run([sys.executable, "-m", "measure.flow", str(self.folder)], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("setup_slack_ns = 70.142", done.stdout.split("\n"))
        self.assertIn("hold_slack_ns = 0.112", done.stdout.split("\n"))
        self.assertIn("violations = 0", done.stdout.split("\n"))
        (self.folder / "reports" / "sky130hd" / "phasegen" / "base" / "6_corner_slack.rpt").unlink()
        done = subprocess.run([sys.executable, "-m", "measure.flow", str(self.folder)], cwd=ROOT,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("6_corner_slack.rpt", done.stderr)
        self.assertNotIn("setup_slack_ns", done.stdout)


if __name__ == "__main__":
    unittest.main()
