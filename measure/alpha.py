"""Effective pole of the history capacitors from free decay, held and rotating (the carry of the
transconductor output node acts only in rotation). The deck writes decay_held.txt and decay_rot.txt
(time, h0..h3, pa)."""

import argparse
import math

import numpy as np

from . import records, sampling


def pole(table, skip=2):
    """Complex ratio of successive end-of-PB outputs, fitted over the decay after 'skip' updates."""
    instants = sampling.pb_ends(table["time"], sampling.column(table, "pa"))
    y, _ = sampling.outputs(table, instants)
    y = y[skip:]
    if len(y) < 4 or np.min(np.abs(y)) < 1e-9:
        raise records.RecordError("the decay holds too few updates or dies out")
    return complex(np.vdot(y[:-1], y[1:]) / np.vdot(y[:-1], y[:-1]))


def analyse(held, rotating):
    held_pole, rotating_pole = pole(held), pole(rotating)
    carry_db = 20 * math.log10((1 - abs(held_pole)) / (1 - abs(rotating_pole)))
    return {"alpha1_held": abs(held_pole), "alpha1_rot": abs(rotating_pole),
            "rot_angle_deg": math.degrees(math.atan2(rotating_pole.imag, rotating_pole.real)), "carry_db": carry_db}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        records.report(analyse(records.read(place / "decay_held.txt", ["time"]), records.read(place / "decay_rot.txt", ["time"])))

    records.main(run)


if __name__ == "__main__":
    main()
