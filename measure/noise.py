"""In-channel input-referred noise, an estimate from .noise and calculated sampling noise.

The deck writes noise_in.txt (the transconductor's input-referred density over the 200 kHz channel),
noise_fold.txt (the same density from 1 to 100 MHz), noise_gm.txt (g at 1 MHz) and noise_caps.txt
(C_H and C_R of the rotor at the corner). Two terms add in power:

- the transconductor: its density over the channel, times the share that the integration window
  folds onto the channel from 1 + 4k MHz (the output is sampled at 4 MS/s);
- the sampling noise of the history capacitors. Every update, the C_R reset leaves kT/C_R on C_R,
  which is shared into C_H, and opening the connect gate leaves kT of the C_H, C_R loop. Through
  the pole alpha1 this settles to exactly kT/C_H on each history capacitor, spread over the whole
  4 MHz like the pass-band. Only the part inside the channel counts, referred to the input through
  the centre gain G = g T / C_R x (1 + alpha1) / (2 alpha1) x W, with the corner's g, C_H and C_R.

ngspice has no periodic noise analysis, so the figure is an estimate and says so.
"""

import argparse
import math
import os

import numpy as np

from . import plan, records

BOLTZMANN = 1.380649e-23
CHANNEL = 200e3


def folding(frequency, density, alpha, centre=plan.CENTRE, update=plan.UPDATE):
    """Noise power that the window folds onto the centre from centre + k x update (k both signs, not 0),
    as a share of the power at the centre itself. The density is read at |f| within the record."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    at_centre = np.interp(centre, frequency, density) ** 2 * plan.window(alpha, centre) ** 2
    if not at_centre > 0:
        raise records.RecordError("the noise density at the centre is zero, so nothing can be referred to it")
    total, k = 0.0, 1
    while True:
        images = [f for f in (centre + k * update, centre - k * update) if abs(f) <= frequency[-1]]
        if not images:
            break
        total += sum(np.interp(abs(f), frequency, density) ** 2 * plan.window(alpha, f) ** 2 for f in images)
        k += 1
    if k == 1:
        raise records.RecordError(f"the folding record ends at {frequency[-1]:g} Hz, short of the first image")
    return total / at_centre


def centre_gain(transconductance, c_h, c_r):
    alpha = c_h / (c_h + c_r)
    return transconductance * (1 / plan.UPDATE) / c_r * (1 + alpha) / (2 * alpha) * plan.window(alpha)


def sampling_noise(c_h, c_r, kelvin):
    """Per update and per history capacitor: (C_R reset, connect gate opening) noise in V^2 on C_H,
    and the steady variance that they settle to through the pole."""
    alpha = c_h / (c_h + c_r)
    reset = (1 - alpha) ** 2 * BOLTZMANN * kelvin / c_r
    opening = BOLTZMANN * kelvin * (c_h * c_r / (c_h + c_r)) / c_h ** 2
    return reset, opening, (reset + opening) / (1 - alpha ** 2)


def analyse(channel, fold, transconductance, c_h, c_r, celsius, band=(0.9e6, 1.1e6)):
    frequency, density = channel["frequency"].real, np.abs(channel[list(channel)[1]])
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 3 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise records.RecordError("the noise record does not span the channel")
    if not (0 < c_r < c_h):
        raise records.RecordError(f"C_H = {c_h:g} F and C_R = {c_r:g} F are not a history and a rotating capacitor")
    alpha = c_h / (c_h + c_r)
    folded = folding(fold["frequency"].real, np.abs(fold[list(fold)[1]]), alpha)
    gm_noise = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]) * (1 + folded))

    # Each output (H0 - H2) holds twice one capacitor's variance; its spectrum has the pass-band's shape
    gain = centre_gain(transconductance, c_h, c_r)
    kelvin = celsius + 273.15
    reset, opening, steady = sampling_noise(c_h, c_r, kelvin)
    share = (1 + alpha) / (1 - alpha) * (band[1] - band[0]) / plan.UPDATE
    ktc = math.sqrt(2 * steady * share) / gain
    return {
        "input_uv": math.hypot(gm_noise, ktc) * 1e6,
        "gm_noise_uv": gm_noise * 1e6,
        "ktc_uv": ktc * 1e6,
        "reset_share": reset / (reset + opening),
        "fold_factor": 1 + folded,
        "density_nv": float(np.interp(plan.CENTRE, frequency, density)) * 1e9,
        "gm_us": transconductance * 1e6,
        "c_h_pf": c_h * 1e12,
        "c_r_pf": c_r * 1e12,
        "gain_estimate_db": 20 * math.log10(gain),
    }


def transconductance(path):
    """g at 1 MHz from the deck's table of the complex gm (frequency, then gm): its magnitude, which
    holds the gate-drain feedthrough in quadrature, since the history capacitors integrate that too."""
    table = records.read(path)
    if len(table) < 2:
        raise records.RecordError(f"{path} holds no gm column")
    return abs(complex(table[list(table)[1]][-1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="Celsius (default $SIGNOFF_TEMP)")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        celsius = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if celsius is None:
            raise records.RecordError("no temperature: give --temp or set SIGNOFF_TEMP")
        transconductance_s = transconductance(place / "noise_gm.txt")
        caps = records.parameters(place / "noise_caps.txt", ["c_h", "c_r"])
        figures = analyse(records.read(place / "noise_in.txt", ["frequency"]), records.read(place / "noise_fold.txt", ["frequency"]),
                          transconductance_s, caps["c_h"], caps["c_r"], float(celsius))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        print("note: input_uv is an estimate, from .noise of the transconductor plus calculated sampling noise")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
