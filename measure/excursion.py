"""How far a group of nodes leaves the supply rails from some instant on: the lowest node against
VSSA and the highest against VDDA, in mV."""

import argparse

import numpy as np

from . import records


def extremes(table, columns, after):
    """(lowest value, its column, highest value, its column) of the columns from 'after' on."""
    time = np.asarray(table["time"], float)
    if not time[0] <= after < time[-1]:
        raise records.RecordError(f"the instant {after:g} s is not inside the record (0 to {time[-1]:g} s)")
    if not columns:
        raise records.RecordError("no node to watch")
    window = time >= after
    low, high = None, None
    for name in columns:
        if name not in table:
            raise records.RecordError(f"the record has no column {name} (it has {', '.join(table)})")
        values = np.asarray(table[name], float)[window]
        if low is None or values.min() < low[0]:
            low = (values.min(), name)
        if high is None or values.max() > high[0]:
            high = (values.max(), name)
    return low[0], low[1], high[0], high[1]


def nodes(table, prefixes):
    """Every column whose name starts with one of the prefixes, in the record's order."""
    found = [name for name in table if name != "time" and any(name.startswith(prefix) for prefix in prefixes)]
    if not found:
        raise records.RecordError(f"the record has no column starting with {', '.join(prefixes)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata table of the nodes")
    parser.add_argument("--params", required=True, help="the deck's printed parameters, with the instant and vdd")
    parser.add_argument("--after", required=True, help="name of the parameter that gives the instant")
    parser.add_argument("--group", action="append", required=True, metavar="FIGURE=PREFIX,PREFIX",
                        help="a figure and the column prefixes of its nodes; prints FIGURE_low_mv and FIGURE_high_mv")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        run = records.parameters(place / args.params, [args.after, "vdd"])
        table = records.read(place / args.file, ["time"])
        figures = {}
        for group in args.group:
            figure, equals, prefixes = group.partition("=")
            if not equals or not figure or not prefixes:
                raise records.RecordError(f"--group {group} is not FIGURE=PREFIX,PREFIX")
            low, low_node, high, high_node = extremes(table, nodes(table, prefixes.split(",")), run[args.after])
            figures[f"{figure}_low_mv"] = low * 1e3
            figures[f"{figure}_high_mv"] = (high - run["vdd"]) * 1e3
            print(f"# {figure}: lowest {low_node}, highest {high_node}")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
