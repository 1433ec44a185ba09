"""Start-up of the bias: from EN rising, and from the end of each supply ramp with EN high, until the
bias current stays within 5% of its final value, which the deck takes from the operating point with
EN high. The deck writes startup_op.txt, one record (time, ibias) for each case in CASES, and the
event times in startup_times.txt."""

import argparse

import numpy as np

from . import records

TOLERANCE = 0.05

# case: (record, column of startup_times.txt that the settling is counted from)
CASES = {
    "en": ("startup_en.txt", "enable_at"),
    "ramp": ("startup_ramp.txt", "ramp_end"),
    "slow_ramp": ("startup_slow_ramp.txt", "slow_ramp_end"),
}


def settle(time, current, final, since):
    """Seconds from 'since' until the current stays within tolerance of final; the rest of the record
    if it is still outside at the end (a lower bound, which fails the row)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if since < time[0] or since >= time[-1]:
        raise records.RecordError(f"the reference time {since:g} s is not inside the record")
    outside = np.nonzero((np.abs(current - final) > TOLERANCE * abs(final)) & (time >= since))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        return time[-1] - since
    return max(0.0, time[outside[-1] + 1] - since)


def analyse(final, runs, floor):
    """Figures from {case: (record, since)}; bias_settle_us is the worst case."""
    figures = {}
    for case, (run, since) in runs.items():
        settled = settle(run["time"], run["ibias"], final, since)
        # A dead bias (no start-up) would settle at zero, so it gets the rest of every record
        if final < floor:
            settled = run["time"][-1] - since
        figures[f"{case}_settle_us"] = settled * 1e6
    worst = max(figures.values())
    return {"bias_settle_us": worst, **figures, "ibias_final_ua": final * 1e6}


def load(place):
    """The final current and {case: (record, since)} from a run folder."""
    operating = records.read(place / "startup_op.txt", ["ibias"])
    final = float(np.real(operating["ibias"][-1]))
    times = records.read(place / "startup_times.txt", [column for _, column in CASES.values()])
    runs = {case: (records.read(place / name, ["time", "ibias"]), float(times[column][-1]))
            for case, (name, column) in CASES.items()}
    return final, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--floor", type=float, default=0.1e-6, help="least final current of a working bias, A")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        final, runs = load(place)
        figures = analyse(final, runs, args.floor)
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
