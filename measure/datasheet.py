"""What the datasheet's plots show, read from the run folders of a sign-off run."""

import csv
import math
from pathlib import Path

import numpy as np

from . import filter as bench
from . import plan, records, wakeup
from .model import SWEEP_FILES

SWEEP_HEADER = ["f_hz", "gain_db"]
MODES = ["wide", "narrow"]
TIMING = ("tflip", "tnarrow", "tflip2")


def mode_gains(table, timing):
    """(figures, {mode: gains by tone name}) of a two-mode filter record, exactly as the filter bench
    fits it."""
    return bench.analyse_modes(table, timing, with_gains=True)


def tone_response(place):
    """{mode: [(name, input frequency in Hz, gain in dB)]} of every tone of the two-mode filter record
    in 'place', wide before NARROW rises and narrow after it."""
    place = Path(place)
    table = records.read(place / "filter.txt", ["time"])
    _, gains = mode_gains(table, bench.deck_plan(place / "filter_params.txt", timing=TIMING))
    return {mode: [(name, frequency, 20 * math.log10(gains[mode][name])) for name, frequency, _ in plan.TONES]
            for mode in MODES}


def model_sweep(path):
    """(f_hz, gain_db) arrays of one of the model's sweeps. It must cover every tone of the filter
    bench, so that each transistor tone has the model's curve to sit on."""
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


def model_sweeps(place):
    """{mode: (f_hz, gain_db)} of the model's sweeps in the model bench's run folder."""
    return {mode: model_sweep(Path(place) / SWEEP_FILES[mode]) for mode in MODES}


def wakeup_record(place, final=4e-6):
    """{mode: (traces, figures)} of both wake-ups in 'place', each up to the change of mode: the wide
    one from wakeup.txt and the narrow one from wakeup_narrow.txt. Times are taken from EN."""
    place = Path(place)
    run = records.parameters(place / "wakeup_params.txt", ["ten", "tmode", "amp"])
    found = {}
    for mode, name in (("wide", "wakeup.txt"), ("narrow", "wakeup_narrow.txt")):
        table = wakeup.until(records.read(place / name, ["time"]), run["tmode"])
        trace = wakeup.traces(table, run["ten"], run["amp"], final)
        figures = wakeup.analyse(table, run["ten"], run["amp"], final)
        trace["gain_times"] = trace["gain_times"] - run["ten"]
        trace["cm_times"] = trace["cm_times"] - run["ten"]
        if "vcmi" in table:
            trace["vcmi_times"] = table["time"] - run["ten"]
            trace["vcmi"] = np.asarray(table["vcmi"], float)
        found[mode] = (trace, figures)
    return found
