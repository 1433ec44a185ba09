"""Figures of the phase generator's run through the stock OpenROAD flow, read from the flow's own
reports and logs under the run folder (its WORK_HOME). The routed netlist's figures come from the
logic bench and reset test in Icarus, which --run starts first, and from Yosys's proof against the
synthesised netlist (make flow-measure)."""

import argparse
import json
import re
import resource
from pathlib import Path

from . import logic, records

DESIGN = "phasegen"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")

# Stages that every complete run logs, each closed by the flow's time line
STAGES = ("1_2_yosys", "1_synth", "2_1_floorplan", "3_3_place_gp", "3_5_place_dp", "4_1_cts", "5_1_grt",
          "5_2_route", "5_3_fillcell", "6_1_fill", "6_report", "6_1_merge")

# The corner report rounds to 1 ps, the flow's metrics do not
AGREEMENT_NS = 0.002

# Icarus runs and the equivalence proof of the routed netlist, in a folder of their own
ROUTED = "routed"
ROUTED_BENCH_LOG = "bench_routed.log"
ROUTED_RESET_LOG = "reset_routed.log"
EQUIV_LOG = "equiv.log"
OUTPUTS = ("ROT", "PA", "PB", "PRE", "NAR", "TBEN", "SEL")
EQUIV_PAIR = re.compile(r"Presumably equivalent wires: (\S+)_gold \(")
EQUIV_COUNT = re.compile(r"Found ([0-9]+) \$equiv cells in equiv:")
EQUIV_STATUS = re.compile(r"Of those cells ([0-9]+) are proven and ([0-9]+) are unproven\.")

TIME_LINE = re.compile(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)")
CORNER_HEADER = re.compile(r"corner (\S+) report_checks -path_delay (max|min)$")
GROUP_ROW = re.compile(r"(\S+)\s+(-?[0-9]+\.[0-9]+)$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.")
DRT_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found ([0-9]+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found ([0-9]+) pin violations\.")
FINAL_COUNTS = {
    "max_slew": re.compile(r"max slew violation count ([0-9]+)$"),
    "max_fanout": re.compile(r"max fanout violation count ([0-9]+)$"),
    "max_cap": re.compile(r"max cap violation count ([0-9]+)$"),
    "setup": re.compile(r"setup violation count ([0-9]+)$"),
    "hold": re.compile(r"hold violation count ([0-9]+)$"),
}


def text(path):
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    return path.read_text(errors="replace")


def seconds(elapsed):
    """Seconds of a [hours:]minutes:seconds time."""
    parts = elapsed.split(":")
    if len(parts) not in (2, 3):
        raise records.RecordError(f"elapsed time '{elapsed}' is not [h:]min:sec")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise records.RecordError(f"elapsed time '{elapsed}' is not [h:]min:sec") from None
    total = 0.0
    for value in values:
        total = total * 60 + value
    return total


def stage_times(log_folder):
    """(wall seconds, CPU seconds) summed over every stage log, each of which must have finished."""
    log_folder = Path(log_folder)
    logs = sorted(log_folder.glob("*.log"))
    names = {log.stem for log in logs}
    missing = [stage for stage in STAGES if stage not in names]
    if missing:
        raise records.RecordError(f"the flow stopped early: no log of {', '.join(missing)} in {log_folder}")
    wall = cpu = 0.0
    for log in logs:
        content = text(log)
        if "Command exited with non-zero status" in content:
            raise records.RecordError(f"{log}: its stage failed")
        found = TIME_LINE.findall(content)
        if not found:
            raise records.RecordError(f"{log} has no time line, so its stage did not finish")
        elapsed, user, system = found[-1]
        wall += seconds(elapsed)
        cpu += float(user) + float(system)
    return wall, cpu


def corner_slack(report):
    """{(corner, 'max' or 'min'): worst slack over the path groups} from the corner report."""
    sections, current = {}, None
    for number, line in enumerate(report.split("\n"), 1):
        line = line.strip()
        if not line or set(line) <= {"=", "-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        header = CORNER_HEADER.fullmatch(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise records.RecordError(f"corner report gives {current[0]} {current[1]} twice")
            sections[current] = []
            continue
        row = GROUP_ROW.fullmatch(line)
        if not row or current is None:
            raise records.RecordError(f"corner report line {number} is not read: '{line}'")
        sections[current].append(float(row.group(2)))
    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            slacks = sections.get((corner, delay))
            if slacks is None:
                raise records.RecordError(f"corner report has no {delay} section for corner {corner}")
            if not slacks:
                raise records.RecordError(f"corner report has no constrained path ({delay}) at corner {corner}")
            worst[corner, delay] = min(slacks)
    return worst


def route_violations(log):
    """(detailed-route DRC violations, antenna nets, antenna pins) after the last detailed route."""
    if DRT_DONE not in log:
        raise records.RecordError("the route log has no completed detailed route")
    counts = DRT_COUNT.findall(log)
    if not counts:
        raise records.RecordError("the route log has no detailed-route violation count")
    after = log[log.rindex(DRT_DONE):]
    nets, pins = ANTENNA_NETS.findall(after), ANTENNA_PINS.findall(after)
    if not nets or not pins:
        raise records.RecordError("the route log has no antenna check after the detailed route")
    return int(counts[-1]), int(nets[-1]), int(pins[-1])


def drc_entries(report):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in report.split("\n") if line.strip().startswith("violation type:"))


def final_counts(report):
    """{check: violations} from the final report's counts."""
    counts = {}
    for name, pattern in FINAL_COUNTS.items():
        found = [pattern.search(line.strip()) for line in report.split("\n")]
        found = [match for match in found if match]
        if not found:
            raise records.RecordError(f"the final report has no {name.replace('_', ' ')} violation count")
        counts[name] = int(found[-1].group(1))
    return counts


def metrics(path):
    """The flow's final metrics, with the figures read here."""
    try:
        data = json.loads(text(path))
    except json.JSONDecodeError as error:
        raise records.RecordError(f"{path} is not JSON ({error})") from None
    wanted = ("finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__die__area",
              "finish__design__instance__utilization")
    values = {}
    for key in wanted:
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise records.RecordError(f"{path} has no number {key}")
        values[key] = float(value)
    # Cells of the design: every class of instance but fill and tap cells
    classes = {key.split(":", 1)[1]: value for key, value in data.items()
               if key.startswith("finish__design__instance__count__class:")}
    if not classes or not all(isinstance(value, (int, float)) for value in classes.values()):
        raise records.RecordError(f"{path} has no instance count of each class")
    values["cells"] = float(sum(value for name, value in classes.items() if name not in ("fill_cell", "tap_cell")))
    return values


def routed(place):
    """Counts of the logic bench and the reset test on the routed netlist, from their logs in place."""
    bench = logic.read_log(place / ROUTED_BENCH_LOG, logic.BENCH_END, ["failures"], ["failures"])
    reset = logic.read_log(place / ROUTED_RESET_LOG, logic.RESET_END, ["orders", "unknown_outputs", "failures"],
                           ["unknown_outputs", "failures"])
    if reset["orders"] == 0:
        raise records.RecordError(f"{place / ROUTED_RESET_LOG} ran no power-up order")
    return {"routed_failures": bench["failures"] + reset["failures"],
            "routed_failures_bench": bench["failures"],
            "routed_failures_reset": reset["failures"],
            "routed_unknown_outputs": reset["unknown_outputs"],
            "routed_power_up_orders": reset["orders"]}


def equivalence(log):
    """(proven, unproven) equivalence points of Yosys's log, which must pair every output."""
    if "End of script." not in log:
        raise records.RecordError("the equivalence log does not end its script: the proof was cut short")
    paired = set(EQUIV_PAIR.findall(log))
    missing = [name for name in OUTPUTS if name not in paired]
    if missing:
        raise records.RecordError(f"the equivalence log pairs no output {', '.join(missing)}")
    counts, status = EQUIV_COUNT.findall(log), EQUIV_STATUS.findall(log)
    if len(counts) != 1 or len(status) != 1:
        raise records.RecordError("the equivalence log has no single status of its points")
    proven, unproven = int(status[0][0]), int(status[0][1])
    if proven + unproven != int(counts[0]):
        raise records.RecordError(f"the equivalence log finds {counts[0]} points but {proven} proven and {unproven} unproven")
    return proven, unproven


def analyse(place):
    """Figures of the run under place (WORK_HOME)."""
    place = Path(place)
    logs = place / "logs" / PLATFORM / DESIGN / VARIANT
    reports = place / "reports" / PLATFORM / DESIGN / VARIANT
    results = place / "results" / PLATFORM / DESIGN / VARIANT
    run_s, cpu_s = stage_times(logs)
    for final in ("6_final.odb", "6_final.gds"):
        if not (results / final).is_file():
            raise records.RecordError(f"the flow stopped early: {results / final} is missing")

    # Slack of each corner, checked against the flow's own worst over both
    worst = corner_slack(text(reports / "6_corner_slack.rpt"))
    setup = min(worst[corner, "max"] for corner in CORNERS)
    hold = min(worst[corner, "min"] for corner in CORNERS)
    final = metrics(logs / "6_report.json")
    for name, ours, theirs in (("setup", setup, final["finish__timing__setup__ws"]),
                               ("hold", hold, final["finish__timing__hold__ws"])):
        if abs(ours - theirs) > AGREEMENT_NS:
            raise records.RecordError(f"worst {name} slack {ours:.3f} ns of the corner report differs from "
                                      f"the flow's final {theirs:.3f} ns")

    # Violations: detailed-route DRC, antenna nets and pins, and the final report's counts
    drc, antenna_nets, antenna_pins = route_violations(text(logs / "5_2_route.log"))
    listed = drc_entries(text(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise records.RecordError(f"the route log counts {drc} DRC violations but its report lists {listed}")
    counts = final_counts(text(reports / "6_finish.rpt"))

    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst[corner, "max"]
        figures[f"hold_slack_{corner}_ns"] = worst[corner, "min"]
    figures["violations"] = drc + antenna_nets + antenna_pins + sum(counts.values())
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna_nets + antenna_pins
    figures["final_report_violations"] = sum(counts.values())
    figures.update(routed(place / ROUTED))
    figures["routed_equiv_proven"], figures["routed_equiv_unproven"] = equivalence(text(place / ROUTED / EQUIV_LOG))
    figures["cells"] = final["cells"]
    figures["die_area_um2"] = final["finish__design__die__area"]
    figures["utilization_pct"] = 100 * final["finish__design__instance__utilization"]
    figures["run_s"] = run_s
    figures["flow_cpu_s"] = cpu_s
    figures["cpu_s"] = cpu_s
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="the flow's run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--run", action="store_true", help="run the compiled simulations of the routed netlist first")
    args = parser.parse_args()

    def measure():
        place = records.folder(args.folder)
        if args.run:
            logic.run(place / ROUTED, [[ROUTED_RESET_LOG, ROUTED_BENCH_LOG]])
        figures = analyse(place)
        if args.run:
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures["routed_cpu_s"] = children.ru_utime + children.ru_stime
            figures["cpu_s"] = figures.pop("cpu_s") + figures["routed_cpu_s"]
        records.report(figures)

    records.main(measure)


if __name__ == "__main__":
    main()
