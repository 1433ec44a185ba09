"""Phase margin of every feedback loop from its broken-loop gain T, written by the loops deck as
loop_<name>.txt (frequency, real and imaginary part of T). T is defined so that a loop with negative
feedback has a phase near 0 at low frequency, and the margin is 180 + phase(T) where |T| falls to 1."""

import argparse
import math

import numpy as np

from . import records


def margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency, DC gain in dB) at the worst crossing of |T| = 1."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if np.any(np.diff(frequency) <= 0):
        raise records.RecordError("the frequency does not increase")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise records.RecordError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1, so the loop does not regulate")
    if abs(phase[0]) > 45:
        raise records.RecordError(f"the loop gain's phase is {phase[0]:.0f} degrees at {frequency[0]:g} Hz: the feedback is not negative")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise records.RecordError("the loop gain never falls to 1 in the sweep")
    worst = None
    for index in np.nonzero((magnitude[:-1] - 1) * (magnitude[1:] - 1) <= 0)[0]:
        # Interpolate on a log scale between the two points around the crossing
        share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        at = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        value = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or value < worst[0]:
            worst = (value, at)
    return worst[0], worst[1], 20 * math.log10(magnitude[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--loop", action="append", required=True, help="a loop's name; its file is loop_NAME.txt")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        figures, margins = {}, []
        for name in args.loop:
            table = records.read(place / f"loop_{name}.txt")
            columns = list(table)
            if len(columns) != 2 or not np.iscomplexobj(table[columns[1]]):
                raise records.RecordError(f"loop_{name}.txt must hold the frequency and one complex loop gain")
            value, unity, dc = margin(table[columns[0]].real, table[columns[1]])
            figures[f"pm_{name}"], figures[f"ugf_{name}_mhz"], figures[f"dc_gain_{name}_db"] = value, unity / 1e6, dc
            margins.append(value)
        figures["phase_margin_deg"] = min(margins)
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
