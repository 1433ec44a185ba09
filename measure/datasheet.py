"""What the datasheet's plots show, read from the run folders of a sign-off run."""

import csv
import math
from pathlib import Path

import numpy as np

from . import filter as bench
from . import plan, records, wakeup

SWEEP_HEADER = ["f_hz", "gain_db"]


def tone_response(place):
    """(name, input frequency in Hz, gain in dB) of every tone of the filter record in 'place',
    fitted as the filter bench's own measurement fits them."""
    place = Path(place)
    table = records.read(place / "filter.txt", ["time"])
    _, gains = bench.analyse(table, bench.deck_plan(place / "filter_params.txt"), with_gains=True)
    return [(name, frequency, 20 * math.log10(gains[name])) for name, frequency, _ in plan.TONES]


def model_sweep(path):
    """(f_hz, gain_db) arrays of the model's sweep. It must cover every tone of the filter bench,
    so that each transistor tone has the model's curve to sit on."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or [cell.strip() for cell in rows[0]] != SWEEP_HEADER:
        raise records.RecordError(f"{path} does not start with the header {','.join(SWEEP_HEADER)}")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise records.RecordError(f"{path}: a line is not numbers ({error})") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 2:
        raise records.RecordError(f"{path} needs two or more rows of two numbers")
    if not np.all(np.isfinite(values)):
        raise records.RecordError(f"{path} holds a value that is not finite")
    frequency, gain = values[:, 0], values[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise records.RecordError(f"{path}: the frequencies do not increase")
    tones = [tone for _, tone, _ in plan.TONES]
    if frequency[0] > min(tones) or frequency[-1] < max(tones):
        raise records.RecordError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the tones"
                                  f" from {min(tones):g} to {max(tones):g} Hz")
    return frequency, gain


def wakeup_record(place, final=4e-6):
    """The wake-up record in 'place': its settling traces and figures, times taken from EN."""
    place = Path(place)
    run = records.parameters(place / "wakeup_params.txt", ["ten", "amp"])
    table = records.read(place / "wakeup.txt", ["time"])
    trace = wakeup.traces(table, run["ten"], run["amp"], final)
    figures = wakeup.analyse(table, run["ten"], run["amp"], final)
    trace["gain_times"] = trace["gain_times"] - run["ten"]
    trace["cm_times"] = trace["cm_times"] - run["ten"]
    if "vcmi" in table:
        trace["vcmi_times"] = table["time"] - run["ten"]
        trace["vcmi"] = np.asarray(table["vcmi"], float)
    return trace, figures
