"""Test-mode prediction: the DC gain read through the test buffer in test mode, with the datasheet's
fixed correction, against the normal-mode centre gain.

The deck writes testmode.txt (time, h0..h3, pa, toutp, toutn) from one record in six parts that end
at e1..e6: with NARROW high, test mode with a DC input of +level on I and Q, test mode with -level and
normal mode with a centre tone of amplitude amp; then with NARROW low, normal mode with the tone, test
mode with -level and test mode with +level. It prints level, amp and e1..e6 to testmode_params.txt.
The tester's reading is the mean of TOUTP - TOUTN over whole updates, which sits below the end-of-PB
value because the held history capacitor ramps within each update. The narrow mode's figures are
named narrow_*, and each mode has its own correction.
"""

import argparse

import numpy as np

from . import plan, records, sampling


def update_window(table, updates, stop):
    """(start, end) spanning the last whole updates before 'stop', from one PA rising edge to another."""
    edges = sampling.pb_ends(table["time"], sampling.column(table, "pa")) + sampling.LEAD
    edges = edges[edges <= stop]
    if len(edges) < updates + 1:
        raise records.RecordError(f"fewer than {updates + 1} PA edges come before {stop:g} s")
    return edges[-updates - 1], edges[-1]


def mean_over(time, signal, start, stop):
    """Time average of a signal over [start, stop], trapezoidal on the record's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[sampling.sample(time, signal, [start])[0]], signal[inside], [sampling.sample(time, signal, [stop])[0]]])
    return np.trapezoid(values, points) / (stop - start)


def reading(table, updates, stop):
    start, end = update_window(table, updates, stop)
    return mean_over(table["time"], sampling.column(table, "toutp") - sampling.column(table, "toutn"), start, end)


def centre_gain(table, amplitude, updates, stop):
    start, end = update_window(table, updates, stop)
    instants = sampling.pb_ends(table["time"], sampling.column(table, "pa"), after=start)
    y, _ = sampling.outputs(table, instants[instants <= end])
    return np.mean(np.abs(y)) / amplitude


def analyse(table, ends, level, amplitude, updates=4, correction=plan.TEST_CORRECTION_DB):
    """ends: the times at which the +level, -level and tone parts end."""
    plus, minus, tone = ends
    test_gain = (reading(table, updates, plus) - reading(table, updates, minus)) / (2 * level)
    if test_gain <= 0:
        raise records.RecordError(f"the test-mode gain is {test_gain:.4g}, not positive")
    test_db = 20 * np.log10(test_gain)
    centre_db = 20 * np.log10(centre_gain(table, amplitude, updates, tone))
    return {
        "predict_error_db": test_db + correction - centre_db,
        "test_gain_db": test_db,
        "centre_gain_db": centre_db,
        "correction_db": correction,
    }


def analyse_modes(table, ends, level, amplitude, updates=4):
    """Both modes' figures from the six-part record that ends at ends[0..5]."""
    figures = analyse(table, (ends[5], ends[4], ends[3]), level, amplitude, updates)
    narrow = analyse(table, ends[:3], level, amplitude, updates, plan.TEST_CORRECTION_NARROW_DB)
    figures.update({f"narrow_{name}": value for name, value in narrow.items()})
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--updates", type=int, default=4, help="whole updates that each reading averages")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        names = [f"e{part}" for part in range(1, 7)]
        run = records.parameters(place / "testmode_params.txt", ["level", "amp", *names])
        ends = [run[name] for name in names]
        if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
            raise records.RecordError(f"the parts end at {ends}, out of order")
        figures = analyse_modes(records.read(place / "testmode.txt", ["time"]), ends, run["level"], run["amp"], args.updates)
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
