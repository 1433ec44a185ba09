"""Filter figures and phase-generator faults from the filter record with the logic as transistors.

The deck writes filter_cells.txt: time, h0..h3, clk, pa, pb, rot0..rot3 and nar, and
filter_cells_params.txt, the tone plan as run and tnarrow, when NARROW rises. The filter figures come
from measure.filter on the samples before tnarrow, in a record shorter than the filter bench's, so
its start and the image's reversal leave less time to settle. The logic is read LEAD before every
rising clock edge, at the end of each phase. A rotation fault is an end at which ROT0..3 is not
one-hot. A phase fault is an end, from the first PA on, at which PA equals PB or PA has not toggled
since the previous end. A mode fault is NAR high before tnarrow, NAR not high within four clocks of
tnarrow, or a change of NAR that does not come with a rising edge of PA, the update boundary.
"""

import argparse

import numpy as np

from . import filter as bench
from . import records, sampling

ROTATION = [f"rot{index}" for index in range(4)]
SETTLE = 7e-6
FLIP_SETTLE = 3e-6
CLOCK_PERIOD = 125e-9
# NAR and PA leave the same clock edge, through different cells
BOUNDARY = 5e-9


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


def mode_faults(table, narrow_at):
    """Mode faults of NAR against NARROW rising at narrow_at, and NAR's delay after it."""
    time = table["time"]
    nar = sampling.column(table, "nar")
    instants, threshold = phase_ends(table)
    high = sampling.sample(time, nar, instants) > threshold
    faults = int(np.count_nonzero(high[instants < narrow_at]))
    rises = sampling.crossings(time, nar, threshold, rising=True)
    falls = sampling.crossings(time, nar, threshold, rising=False)
    boundaries = sampling.crossings(time, sampling.column(table, "pa"), threshold, rising=True)
    for edge in np.concatenate([rises, falls]):
        if not len(boundaries) or np.min(np.abs(boundaries - edge)) > BOUNDARY:
            faults += 1
    later = rises[rises > narrow_at]
    delay = later[0] - narrow_at if len(later) else time[-1] - narrow_at
    if not len(later) or delay > 4 * CLOCK_PERIOD + BOUNDARY:
        faults += 1
    faults += int(np.count_nonzero(~high[instants > narrow_at + delay + BOUNDARY]))
    return {"mode_faults": float(faults), "mode_delay_ns": delay * 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        table = records.read(place / "filter_cells.txt", ["time", "clk", "pa", "pb", "nar", *ROTATION])
        figures = faults(table)
        timing = bench.deck_plan(place / "filter_cells_params.txt", timing=("tflip", "tnarrow"))
        figures.update(mode_faults(table, timing["tnarrow"]))
        wide = table["time"] < timing["tnarrow"]
        figures.update(bench.analyse({name: values[wide] for name, values in table.items()}, timing["tflip"], settle=SETTLE, flip_settle=FLIP_SETTLE))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
