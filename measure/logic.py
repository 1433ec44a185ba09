"""Counts of the phase generator's Icarus runs (make logic-test), which --run starts first.

Each log must end with the run's closing line and give each count exactly once. A log that is
missing, cut short or contradicts itself (an error line under a count of zero) is an error, never
a count of zero.
"""

import argparse
import math
import re
import resource
import subprocess

from . import records

BENCH_LOGS = {"rtl": "bench_rtl.log", "gates": "bench_gates.log"}
RESET_LOG = "reset_gates.log"
BENCH_END = "end of bench_phasegen"
RESET_END = "end of reset_phasegen"
# Figures of the model's responses, printed by the RTL run as they come
MODEL_FIGURES = ["centre_gain_db", "expected_gain_db", "image_db", "expected_image_db", "narrow_gain_db", "expected_narrow_gain_db",
                 "narrow_image_db", "expected_narrow_image_db", "pole", "expected_pole", "narrow_pole", "expected_narrow_pole",
                 "test_gain_db", "expected_test_gain_db"]

LINE = re.compile(r"^([a-z_]+) = (\S+)$")
TIMEOUT_S = 600


def run(place, groups=((RESET_LOG,), tuple(BENCH_LOGS.values()))):
    """Run the compiled simulations, each into its log: the reset test, then both testbenches side
    by side, unless groups (lists of logs run side by side) say otherwise."""
    for group in groups:
        started = []
        for log in group:
            program = place / log.removesuffix(".log")
            stream = open(place / log, "w")
            started.append((program, stream, subprocess.Popen(["vvp", "-n", str(program)], stdout=stream, stderr=subprocess.STDOUT)))
        problems = []
        for program, stream, process in started:
            try:
                code = process.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                code = f"a time-out of {TIMEOUT_S} s"
            stream.close()
            if code != 0:
                problems.append(f"vvp {program} ended with {code}")
        if problems:
            raise records.RecordError("; ".join(problems))


def read_log(path, closing, counts, tallies, optional=()):
    """{name: value} of one run's log: each count a whole number given once, and each optional
    figure a finite number given at most once. Error lines must show in one of the tallies."""
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[-1] != closing:
        raise records.RecordError(f"{path} does not end with '{closing}': the run was cut short")
    found = {}
    for line in lines:
        match = LINE.match(line)
        if not match or match.group(1) not in (*counts, *optional):
            continue
        name, text = match.groups()
        if name in found:
            raise records.RecordError(f"{path} gives {name} twice")
        if name in counts:
            if not text.isdigit():
                raise records.RecordError(f"{path}: '{line}' is not a whole count")
            found[name] = int(text)
        else:
            try:
                found[name] = float(text)
            except ValueError:
                raise records.RecordError(f"{path}: '{line}' is not a number") from None
            if not math.isfinite(found[name]):
                raise records.RecordError(f"{path}: '{line}' is not a finite number")
    missing = [name for name in counts if name not in found]
    if missing:
        raise records.RecordError(f"{path} has no {', '.join(missing)}")
    errors = sum(line.startswith("error:") for line in lines)
    if errors and all(found[name] == 0 for name in tallies):
        raise records.RecordError(f"{path} prints {errors} error lines but counts nothing")
    return found


def analyse(place):
    figures = {"failures": 0}
    for view, name in BENCH_LOGS.items():
        optional = MODEL_FIGURES if view == "rtl" else ()
        found = read_log(place / name, BENCH_END, ["failures"], ["failures"], optional)
        figures[f"failures_{view}"] = found["failures"]
        figures["failures"] += found["failures"]
        if view == "rtl":
            figures.update({figure: found[figure] for figure in MODEL_FIGURES if figure in found})

    reset = read_log(place / RESET_LOG, RESET_END, ["orders", "unknown_outputs", "failures"], ["unknown_outputs", "failures"])
    if reset["orders"] == 0:
        raise records.RecordError(f"{place / RESET_LOG} ran no power-up order")
    figures["failures_reset"] = reset["failures"]
    figures["failures"] += reset["failures"]
    figures["unknown_outputs"] = reset["unknown_outputs"]
    figures["power_up_orders"] = reset["orders"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of the compiled runs and their logs (default $SIGNOFF_DIR)")
    parser.add_argument("--run", action="store_true", help="run the compiled simulations first")
    args = parser.parse_args()

    def measure():
        place = records.folder(args.folder)
        if args.run:
            run(place)
        figures = analyse(place)
        if args.run:
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures["cpu_s"] = children.ru_utime + children.ru_stime
        records.report(figures)

    records.main(measure)


if __name__ == "__main__":
    main()
