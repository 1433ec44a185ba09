"""Filter figures and phase-generator faults from the filter record with the logic as transistors.

The deck writes filter_cells.txt: time, h0..h3, clk, pa, pb and rot0..rot3, and filter_cells_params.txt,
the tone plan as run. The filter figures come from measure.filter on the same samples, in a record
shorter than the filter bench's, so its start and the image's reversal leave less time to settle. The logic is read LEAD before every rising clock edge, at
the end of each phase. A rotation fault is an end at which ROT0..3 is not one-hot. A phase fault is
an end, from the first PA on, at which PA equals PB or PA has not toggled since the previous end.
"""

import argparse

import numpy as np

from . import filter as bench
from . import records, sampling

ROTATION = [f"rot{index}" for index in range(4)]
SETTLE = 7e-6
FLIP_SETTLE = 3e-6


def phase_ends(table):
    """Instants LEAD before each rising clock edge, and the logic threshold (half the clock swing)."""
    time = table["time"]
    clock = sampling.column(table, "clk")
    swing = clock.max() - clock.min()
    if swing < 0.5:
        raise records.RecordError(f"the clock swings only {swing:.3g} V")
    threshold = clock.min() + swing / 2
    ends = sampling.crossings(time, clock, threshold, rising=True) - sampling.LEAD
    ends = ends[ends >= time[0]]
    if len(ends) < 2:
        raise records.RecordError("the record holds fewer than two clock edges")
    return ends, threshold


def faults(table):
    """Counts of rotation faults and phase faults, and the number of phase ends read."""
    instants, threshold = phase_ends(table)
    high = {name: sampling.sample(table["time"], sampling.column(table, name), instants) > threshold
            for name in ["pa", "pb", *ROTATION]}
    ones = sum(high[name].astype(int) for name in ROTATION)
    rises = sampling.crossings(table["time"], sampling.column(table, "pa"), threshold, rising=True)
    if len(rises) == 0:
        raise records.RecordError("PA never rises, so the phases never ran")
    started = instants > rises[0]
    stuck = np.concatenate([[False], high["pa"][1:] == high["pa"][:-1]])
    return {
        "rotation_faults": float(np.count_nonzero(ones != 1)),
        "phase_faults": float(np.count_nonzero(started & ((high["pa"] == high["pb"]) | stuck))),
        "phase_ends": float(len(instants)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        table = records.read(place / "filter_cells.txt", ["time", "clk", "pa", "pb", *ROTATION])
        figures = faults(table)
        flip = bench.deck_plan(place / "filter_cells_params.txt")
        figures.update(bench.analyse(table, flip, settle=SETTLE, flip_settle=FLIP_SETTLE))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
