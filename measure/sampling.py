"""Crossings and the sample instants of the charge-rotation outputs."""

import numpy as np

from .records import RecordError

# Samples are taken this long before PA rises, where the rotor still holds the end of PB
LEAD = 2e-9


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated linearly."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, s0, s1 = time[edges], time[edges + 1], signal[edges], signal[edges + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def sample(time, signal, instants):
    """The signal at the given instants, interpolated linearly."""
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("a sample instant lies outside the record")
    if np.any(np.diff(time) < 0):
        raise RecordError("the record's time does not increase")
    return np.interp(instants, time, np.asarray(signal).real) + 1j * np.interp(instants, time, np.asarray(signal).imag) \
        if np.iscomplexobj(signal) else np.interp(instants, time, signal)


def pb_ends(time, pa, after=0.0):
    """End-of-PB sample instants: LEAD before each rising edge of PA later than 'after'."""
    pa = np.asarray(pa, float)
    swing = pa.max() - pa.min()
    if swing < 0.5:
        raise RecordError(f"PA swings only {swing:.3g} V, so the phases never ran")
    edges = crossings(time, pa, pa.min() + swing / 2, rising=True) - LEAD
    return edges[edges >= after]


def outputs(table, instants):
    """Complex zero-IF output (H0 - H2) + j (H1 - H3) and the common mode at the instants."""
    h = [sample(table["time"], column(table, f"h{index}"), instants) for index in range(4)]
    return (h[0] - h[2]) + 1j * (h[1] - h[3]), (h[0] + h[1] + h[2] + h[3]) / 4


def column(table, name):
    """A column written as NAME or as v(NAME)."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise RecordError(f"the record has no column {name} (it has {', '.join(table)})")
