"""Mean of a supply quantity over a window: active power, or power-down current."""

import argparse

import numpy as np

from . import records
from .testmode import mean_over


def analyse(table, column, start, stop):
    time = table["time"]
    if column not in table:
        raise records.RecordError(f"the record has no column {column}")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise records.RecordError(f"the window {start:g} to {stop:g} s is not inside the record (0 to {time[-1]:g} s)")
    return mean_over(time, np.asarray(table[column], float), start, min(stop, time[-1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True)
    parser.add_argument("--column", action="append", required=True, help="COLUMN=FIGURE:SCALE, e.g. p=active_mw:1e3")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        table = records.read(place / args.file, ["time"])
        figures = {}
        for entry in args.column:
            try:
                column, rest = entry.split("=")
                figure, scale = rest.split(":")
                scale = float(scale)
            except ValueError:
                raise records.RecordError(f"--column {entry} is not COLUMN=FIGURE:SCALE") from None
            figures[figure] = analyse(table, column.lower(), args.start, args.stop) * scale
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
