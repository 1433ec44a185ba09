"""Centre, bandwidth, gain, selectivity and image of the whole filter from one multi-tone record.

The deck writes filter.txt: time, h0..h3 (OUTIP, OUTQP, OUTIN, OUTQN) and pa (the phase generator's PA).
The complex output y = (H0 - H2) + j (H1 - H3) is sampled at the end of every PB, so a tone at input
frequency f appears at f - f_clk/8, and the I/Q mirror of a tone at f appears at -f - f_clk/8.
"""

import argparse
import math

import numpy as np

from . import plan, records, sampling, spectral

# Rotation pattern of switch charge: fitted and set aside
NUISANCE = [0.0, plan.CENTRE, -plan.CENTRE, 2 * plan.CENTRE]


def analyse(table, settle=10e-6, tones=None):
    tones = tones or plan.TONES
    instants = sampling.pb_ends(table["time"], sampling.column(table, "pa"), after=settle)
    y, _ = sampling.outputs(table, instants)
    where = {name: frequency for name, frequency, _ in tones}
    tone_out = [frequency - plan.CENTRE for _, frequency, _ in tones]
    mirror_out = [-frequency - plan.CENTRE for _, frequency, _ in tones]
    # Where the image lands if the channel sits on the wrong side (a reversed rotation)
    wrong_side = [where["image"] + plan.CENTRE]
    found = spectral.fit_tones(instants, y, tone_out + mirror_out + wrong_side + NUISANCE, plan.UPDATE)
    count = len(tones)
    gains = {name: abs(found[index]) / amplitude for index, (name, _, amplitude) in enumerate(tones)}
    mirrors = {name: abs(found[count + index]) / amplitude for index, (name, _, amplitude) in enumerate(tones)}
    amplitude = dict((name, level) for name, _, level in tones)["image"]
    gains["image"] = float(np.hypot(gains["image"], abs(found[2 * count]) / amplitude))
    figures = judge(gains, mirrors, where)
    figures["samples"] = float(len(instants))
    return figures


def judge(gains, mirrors, where):
    """Figures from each tone's gain and its mirror's gain (both against the tone's input amplitude).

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
    # The mirror against the channel gain where the mirror lands
    image_mirror_db = spectral.db(float(shape.gain(-where["image"])[0])) - spectral.db(mirrors["image"]) if shape else math.nan
    return {
        "centre_mhz": shape.centre / 1e6 if shape else math.nan,
        "bw_khz": shape.bandwidth / 1e3 if shape else math.nan,
        "gain_db": gain_db,
        "peak_gain_db": spectral.db(shape.peak) if shape else math.nan,
        "selectivity_db": gain_db - max(spectral.db(gains[name]) for name in plan.OUT_OF_CHANNEL),
        "image_db": min(image_own_db, image_mirror_db) if shape else math.nan,
        "image_own_db": image_own_db,
        "image_mirror_db": image_mirror_db,
        "atten_low_db": gain_db - spectral.db(gains["low_0p4"]),
        "atten_high_db": gain_db - spectral.db(gains["high_1p6"]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=float, default=10e-6, help="samples before this time are dropped")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        table = records.read(place / "filter.txt", ["time"])
        figures = analyse(table, args.settle)
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
