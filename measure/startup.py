"""Start-up of the bias: from EN rising, and from the end of a slow supply ramp, until the bias
current stays within 5% of its final value, which the deck takes from the operating point with EN
high. The deck writes startup_op.txt, startup_en.txt and startup_ramp.txt (time, ibias)."""

import argparse

import numpy as np

from . import records

TOLERANCE = 0.05


def settle(time, current, final, since):
    """Seconds from 'since' until the current stays within tolerance of final; the rest of the record
    if it is still outside at the end (a lower bound, which fails the row)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if since < time[0] or since >= time[-1]:
        raise records.RecordError(f"the reference time {since:g} s is not inside the record")
    outside = np.nonzero((np.abs(current - final) > TOLERANCE * abs(final)) & (time >= since))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        return time[-1] - since
    return max(0.0, time[outside[-1] + 1] - since)


def analyse(final, enable_run, ramp_run, enable_at, ramp_end, floor):
    # A dead bias (no start-up) would settle at zero; it never reaches an operating current
    if final < floor:
        return {"bias_settle_us": (enable_run["time"][-1] - enable_at) * 1e6, "ibias_final_ua": final * 1e6,
                "en_settle_us": (enable_run["time"][-1] - enable_at) * 1e6, "ramp_settle_us": (ramp_run["time"][-1] - ramp_end) * 1e6}
    by_enable = settle(enable_run["time"], enable_run["ibias"], final, enable_at)
    by_ramp = settle(ramp_run["time"], ramp_run["ibias"], final, ramp_end)
    return {"bias_settle_us": max(by_enable, by_ramp) * 1e6, "en_settle_us": by_enable * 1e6,
            "ramp_settle_us": by_ramp * 1e6, "ibias_final_ua": final * 1e6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--enable-at", type=float, required=True, help="time at which EN rises, s")
    parser.add_argument("--ramp-end", type=float, required=True, help="time at which the supply ramp ends, s")
    parser.add_argument("--floor", type=float, default=0.1e-6, help="least final current of a working bias, A")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        operating = records.read(place / "startup_op.txt", ["ibias"])
        final = float(np.real(operating["ibias"][-1]))
        figures = analyse(final, records.read(place / "startup_en.txt", ["time", "ibias"]),
                          records.read(place / "startup_ramp.txt", ["time", "ibias"]), args.enable_at, args.ramp_end, args.floor)
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
