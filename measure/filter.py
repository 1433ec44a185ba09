"""Centre, bandwidth, gain, selectivity and image of the whole filter from one multi-tone record.

The deck writes filter.txt: time, h0..h3 (OUTIP, OUTQP, OUTIN, OUTQN) and pa (the phase generator's PA),
and filter_params.txt: the tone plan as run, tflip, when the image's sign reverses, tnarrow, when
NARROW rises, and tflip2, when the image's sign is restored. The complex output
y = (H0 - H2) + j (H1 - H3) is sampled at the end of every PB, so a tone at input frequency f appears at
f - f_clk/8, and the I/Q mirror of a tone at f appears at -f - f_clk/8. The wide mode's figures come
from the samples before tnarrow, and the narrow mode's, named narrow_*, from those after it.
"""

import argparse
import math

import numpy as np

from . import plan, records, sampling, spectral

# Rotation pattern of switch charge: fitted and set aside
NUISANCE = [0.0, plan.CENTRE, -plan.CENTRE, 2 * plan.CENTRE]


def analyse(table, flip, settle=plan.SETTLE, flip_settle=plan.FLIP_SETTLE, tones=None, with_gains=False, alpha=plan.ALPHA_NOMINAL):
    """Figures of one record whose FLIPPED tones reverse their sign at 'flip'. with_gains adds each
    tone's gain (output amplitude where the tone lands over its input amplitude), by tone name.

    The samples from 'flip' to 'flip + flip_settle' are dropped, and what is left of the pole's
    transients, from the start of the rotation and from the reversal, is fitted as decaying tones of
    their own, with the pole found by a first fit. A reversed tone is fitted with its sign, so the part of its output frequency that does
    not reverse (the switch pattern at the Nyquist frequency) is a tone of its own.
    """
    instants = sampling.pb_ends(table["time"], sampling.column(table, "pa"), after=settle)
    y, _ = sampling.outputs(table, instants)
    return analyse_samples(instants, y, flip, flip_settle, tones, with_gains, alpha)


def analyse_modes(table, timing, settle=plan.SETTLE, mode_settle=plan.MODE_SETTLE, flip_settle=plan.FLIP_SETTLE,
                  with_gains=False):
    """Figures of both bandwidths from one record in which NARROW rises at timing["tnarrow"]: the
    wide mode's with the image reversed at timing["tflip"], and the narrow mode's, under names that
    start with narrow_, with the image restored at timing["tflip2"]. The samples from tnarrow to
    tnarrow + mode_settle are dropped, and the narrow fit starts from the narrow pole. with_gains
    adds {"wide": gains, "narrow": gains}, each tone's gain by name."""
    if not timing["tflip"] < timing["tnarrow"] < timing["tflip2"]:
        raise records.RecordError(f"the record reverses the image at {timing['tflip']:g} s, raises NARROW at"
                                  f" {timing['tnarrow']:g} s and restores the image at {timing['tflip2']:g} s, out of order")
    instants = sampling.pb_ends(table["time"], sampling.column(table, "pa"), after=settle)
    y, _ = sampling.outputs(table, instants)
    wide = instants < timing["tnarrow"]
    narrow = instants >= timing["tnarrow"] + mode_settle
    figures, wide_gains = analyse_samples(instants[wide], y[wide], timing["tflip"], flip_settle, with_gains=True)
    narrowed, narrow_gains = analyse_samples(instants[narrow], y[narrow], timing["tflip2"], flip_settle,
                                             with_gains=True, alpha=plan.ALPHA_NARROW)
    figures.update({f"narrow_{name}": value for name, value in narrowed.items()})
    return (figures, {"wide": wide_gains, "narrow": narrow_gains}) if with_gains else figures


def analyse_samples(instants, y, flip, flip_settle=plan.FLIP_SETTLE, tones=None, with_gains=False, alpha=plan.ALPHA_NOMINAL):
    """The same figures from end-of-PB samples y = (H0 - H2) + j (H1 - H3) at the given instants,
    all taken after the start-up has settled. alpha is the pole that the first fit starts from."""
    tones = tones or plan.TONES
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    if instants.shape != y.shape:
        raise records.RecordError("each sample needs one instant")
    before, after = instants < flip, instants >= flip + flip_settle
    if before.sum() < 16 or after.sum() < 16:
        raise records.RecordError(f"the record holds {before.sum()} samples before the image reverses at {flip:g} s"
                                  f" and {after.sum()} after it settles; each part needs 16")
    instants, y = instants[before | after], y[before | after]
    sign = np.where(instants < flip, 1.0, -1.0)

    where = {name: frequency for name, frequency, _ in tones}
    level = {name: amplitude for name, _, amplitude in tones}
    columns, envelopes = [], []
    for name, frequency, _ in tones:
        envelope = sign if name in plan.FLIPPED else None
        columns += [frequency - plan.CENTRE, -frequency - plan.CENTRE]
        envelopes += [envelope, envelope]
    # Where the second image tone lands if the channel sits on the wrong side (a reversed rotation)
    columns.append(where[plan.MIRROR_TONE] + plan.CENTRE)
    envelopes.append(None)
    columns += NUISANCE
    envelopes += [None] * len(NUISANCE)

    offset = 0.0
    for _ in range(2):
        decay = np.where(instants >= flip, alpha ** ((instants - flip) * plan.UPDATE), 0.0)
        start = alpha ** ((instants - instants[0]) * plan.UPDATE)
        found = spectral.fit_tones(instants, y, columns + [offset, offset], plan.UPDATE, envelopes=envelopes + [decay, start])
        gains = {name: abs(found[2 * index]) / level[name] for index, (name, _, _) in enumerate(tones)}
        mirrors = {name: abs(found[2 * index + 1]) / level[name] for index, (name, _, _) in enumerate(tones)}
        # A reversed rotation moves a tone to where its mirror lands, and the second image tone to -0.1 MHz
        wrong = {name: mirrors[name] for name in plan.FLIPPED}
        wrong[plan.MIRROR_TONE] = abs(found[2 * len(tones)]) / level[plan.MIRROR_TONE]
        figures, shape = judge(gains, mirrors, where, wrong, with_shape=True)
        if shape is None:
            break
        alpha, offset = shape.alpha, shape.shape.centre - plan.CENTRE
    # The switch pattern at the output's Nyquist frequency, and the largest of every pattern line
    figures["pattern_uv"] = abs(found[-3]) * 1e6
    figures["pattern_lines_uv"] = max(abs(value) for value in found[-2 - len(NUISANCE):-2]) * 1e6
    figures["samples"] = float(len(instants))
    return (figures, gains) if with_gains else figures


def judge(gains, mirrors, where, wrong=None, with_shape=False):
    """Figures from each tone's gain and its mirror's gain (both against the tone's input amplitude).
    wrong holds the gain found where a tone would land if the rotation ran backwards, which
    selectivity counts with the tone's own.

    A filter that selects no channel has no peak to fit: centre, bandwidth and the mirror then have
    no value (printed as nan, which fails their rows), while gain and selectivity still read.
    """
    inband = [gains[name] for name in plan.INBAND]
    try:
        shape = spectral.WindowedPole([where[name] for name in plan.INBAND], inband, plan.UPDATE, plan.window)
    except records.RecordError:
        shape = None
    # Centre gain at f_clk/8, where the specification puts the centre
    gain_db = spectral.db(float(shape.gain(plan.CENTRE)[0]) if shape else max(inband))
    image_own_db = gain_db - spectral.db(gains["image"])
    # The second image tone's mirror against the channel gain where the mirror lands
    tone = plan.MIRROR_TONE
    image_mirror_db = spectral.db(float(shape.gain(-where[tone])[0])) - spectral.db(mirrors[tone]) if shape else math.nan
    figures = {
        "centre_mhz": shape.centre / 1e6 if shape else math.nan,
        "bw_khz": shape.bandwidth / 1e3 if shape else math.nan,
        "gain_db": gain_db,
        "peak_gain_db": spectral.db(shape.peak) if shape else math.nan,
        "selectivity_db": gain_db - max(spectral.db(math.hypot(gains[name], (wrong or {}).get(name, 0.0))) for name in plan.OUT_OF_CHANNEL),
        "image_db": min(image_own_db, image_mirror_db) if shape else math.nan,
        "image_own_db": image_own_db,
        "image_mirror_db": image_mirror_db,
        "atten_low_db": gain_db - spectral.db(gains["low_0p4"]),
        "atten_high_db": gain_db - spectral.db(gains["high_1p6"]),
    }
    return (figures, shape) if with_shape else figures


def deck_plan(path, tones=None, timing=("tflip",)):
    """The time at which the image reverses, from the plan that the deck wrote, after checking that
    the deck ran the tones that the measurement fits. With more than one name in timing, a dict of
    those times."""
    tones = tones or plan.TONES
    names = [f"{kind}{index}" for kind in "fa" for index in range(1, len(tones) + 1)] + list(timing)
    run = records.parameters(path, names)
    for index, (name, frequency, amplitude) in enumerate(tones, start=1):
        if not math.isclose(run[f"f{index}"], abs(frequency), rel_tol=1e-6) or not math.isclose(run[f"a{index}"], amplitude, rel_tol=1e-6):
            raise records.RecordError(f"the deck ran tone {index} at {run[f'f{index}']:g} Hz and {run[f'a{index}']:g} V,"
                                      f" where the plan has {name} at {abs(frequency):g} Hz and {amplitude:g} V")
    return run["tflip"] if tuple(timing) == ("tflip",) else {name: run[name] for name in timing}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        table = records.read(place / "filter.txt", ["time"])
        figures = analyse_modes(table, deck_plan(place / "filter_params.txt", timing=("tflip", "tnarrow", "tflip2")))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
