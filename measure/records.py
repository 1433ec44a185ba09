"""Tables written by ngspice's wrdata, with wr_singlescale and wr_vecnames set."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record that is missing, cut off or not what the deck should have written."""


def read(path, wanted=()):
    """{name: array} of one wrdata table. A complex vector fills two columns of the same name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: a line is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path} holds a value that is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    for name in wanted:
        if name.lower() not in table:
            raise RecordError(f"{path} has no column {name} (it has {', '.join(table)})")
    return table


def parameters(path, wanted):
    """{name: value} of the lines 'name = value' that a deck printed, with every wanted name present."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{path}: '{line.strip()}' is not 'name = number'") from None
        if not equals or not name.strip() or not math.isfinite(number):
            raise RecordError(f"{path}: '{line.strip()}' is not 'name = number'")
        if name.strip().lower() in found:
            raise RecordError(f"{path} gives {name.strip()} twice")
        found[name.strip().lower()] = number
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    return found


def folder(argument):
    """The run folder: the argument, or the sign-off tool's $SIGNOFF_DIR."""
    place = argument or os.environ.get("SIGNOFF_DIR")
    if not place:
        raise RecordError("no run folder given and SIGNOFF_DIR is not set")
    return Path(place)


def cpu_seconds(log):
    """The last 'Total analysis time' that ngspice's rusage printed in a run log."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    found = [line for line in log.read_text(errors="replace").split("\n") if line.startswith("Total analysis time (seconds) =")]
    if not found:
        raise RecordError(f"{log} has no 'Total analysis time' line (the deck must end with rusage time)")
    return float(found[-1].split("=")[1])


def report(figures):
    """Print figures as the sign-off tool reads them. A figure that the run could not give is nan,
    which the tool reads as no value, so its row fails."""
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or math.isinf(value):
            raise RecordError(f"figure {name} is not a number ({value})")
        print(f"{name} = {value:.6g}")


def main(run):
    """Run a bench's measurement and turn a RecordError into a failing exit."""
    try:
        run()
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
