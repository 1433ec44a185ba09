"""In-channel input-referred noise, an estimate: the transconductor's .noise density integrated over
the 200 kHz channel, plus the kT/C noise of the two history capacitors of one differential output,
referred to the input through the centre gain G = g T / C_R x (1 + alpha1) / (2 alpha1) x W."""

import argparse
import math

import numpy as np

from . import plan, records

BOLTZMANN = 1.380649e-23


def analyse(noise, transconductance, c_h, c_r, celsius, band=(0.9e6, 1.1e6)):
    frequency, density = noise["frequency"].real, np.abs(noise[list(noise)[1]])
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 3 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise records.RecordError("the noise record does not span the channel")
    gm_noise = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))
    alpha = c_h / (c_h + c_r)
    gain = transconductance * (1 / plan.UPDATE) / c_r * (1 + alpha) / (2 * alpha) * plan.window(alpha)
    ktc = math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / c_h) / gain
    return {
        "input_uv": math.hypot(gm_noise, ktc) * 1e6,
        "gm_noise_uv": gm_noise * 1e6,
        "ktc_uv": ktc * 1e6,
        "density_nv": float(np.interp(plan.CENTRE, frequency, density)) * 1e9,
        "gm_us": transconductance * 1e6,
        "gain_estimate_db": 20 * math.log10(gain),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--ch", type=float, required=True, help="C_H, F")
    parser.add_argument("--cr", type=float, required=True, help="C_R, F")
    parser.add_argument("--temp", type=float, help="Celsius (default $SIGNOFF_TEMP)")
    args = parser.parse_args()

    def run():
        import os
        place = records.folder(args.folder)
        celsius = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if celsius is None:
            raise records.RecordError("no temperature: give --temp or set SIGNOFF_TEMP")
        gm_table = records.read(place / "noise_gm.txt")
        transconductance = abs(gm_table[list(gm_table)[1]][-1])
        figures = analyse(records.read(place / "noise_in.txt", ["frequency"]), transconductance, args.ch, args.cr, float(celsius))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        print("note: input_uv is an estimate, from .noise of the transconductor plus calculated kT/C sampling noise")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
