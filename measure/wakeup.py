"""Wake-up: from EN rising until the centre-tone gain stays within 1 dB, and the output common mode
within 10 mV, of their final values, in each bandwidth mode, and the same for a change of mode.

The deck writes wakeup.txt (time, h0..h3, pa and vcmi) from a record that starts with EN low and
NARROW low, raises EN at ten and NARROW at tmode, and wakeup_narrow.txt from one that raises EN with
NARROW high and lowers NARROW at tmode. It prints ten, tmode, the tone's amplitude amp and the supply
vdd to wakeup_params.txt. Each part runs on long after the filter has settled, and its final values
are the means over its last --final seconds. final_drift_mv, the common mode's drift across that
window, shows whether the part was long enough to give a final value at all. The narrow wake-up's
figures are named narrow_*, and to_narrow_us and to_wide_us are the mode changes' settling times
from tmode.

wakeup_nodes.txt holds PRE, VCMI and the inputs (in_*) and every node of the transconductors and their
replica (node_*) on the simulator's own steps. From them come the lowest and highest node after EN, and
how long before PRE is released VCMI is within 10 mV of its final value.
"""

import argparse

import numpy as np

from . import excursion, records, sampling

GAIN_TOLERANCE_DB = 1.0
CM_TOLERANCE = 10e-3
VCMI_TOLERANCE = 10e-3


def settled_after(times, inside):
    """The first time from which every later sample is inside, or None if the last one is not."""
    inside = np.asarray(inside, bool)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return times[0] if not len(outside) else times[outside[-1] + 1]


def traces(table, enable, amplitude, final=4e-6, grid=125e-9):
    """The settling traces of one record: the centre-tone gain against its final value (dB) at every
    end of PB after EN, the output common mode from EN on, and the final values they are held to."""
    time = table["time"]
    ends = sampling.pb_ends(time, sampling.column(table, "pa"), after=enable)
    if len(ends) < 8:
        raise records.RecordError("the rotation never started after EN")
    y, common = sampling.outputs(table, ends)
    last = ends >= time[-1] - final
    if last.sum() < 8:
        raise records.RecordError(f"the final window of {final * 1e6:g} us holds fewer than 8 samples")
    final_gain = np.mean(np.abs(y[last])) / amplitude
    final_cm = np.mean(common[last])
    halves = np.array_split(common[last], 2)

    # Gain counts only once the rotation runs; before that the channel gain is zero
    gain_db = 20 * np.log10(np.maximum(np.abs(y) / amplitude, 1e-12) / final_gain)

    # Common mode on a plain grid until the rotation starts, then at the end of every PB
    early = np.arange(enable, ends[0], grid)
    _, early_cm = sampling.outputs(table, early)
    return {
        "gain_times": ends,
        "gain_db": gain_db,
        "cm_times": np.concatenate([early, ends]),
        "cm": np.concatenate([early_cm, common]),
        "final_gain": final_gain,
        "final_cm": final_cm,
        "drift": abs(halves[1].mean() - halves[0].mean()),
    }


def analyse(table, enable, amplitude, final=4e-6, grid=125e-9):
    time = table["time"]
    trace = traces(table, enable, amplitude, final, grid)
    gain_at = settled_after(trace["gain_times"], np.abs(trace["gain_db"]) <= GAIN_TOLERANCE_DB)
    cm_at = settled_after(trace["cm_times"], np.abs(trace["cm"] - trace["final_cm"]) <= CM_TOLERANCE)

    # A trace that never settles reads as the whole record: a lower bound that fails the row
    span = time[-1] - enable
    figures = {
        "gain_settle_us": ((gain_at if gain_at is not None else time[-1]) - enable) * 1e6,
        "cm_settle_us": ((cm_at if cm_at is not None else time[-1]) - enable) * 1e6,
        "final_gain_db": 20 * np.log10(trace["final_gain"]),
        "final_cm_v": trace["final_cm"],
        "final_drift_mv": trace["drift"] * 1e3,
        "record_us": span * 1e6,
    }
    # The enable kick that the mixer's common mode sees
    if "vcmi" in table:
        vcmi = np.asarray(table["vcmi"], float)
        figures["vcmi_peak_v"] = vcmi[time >= enable].max()
        figures["vcmi_final_v"] = vcmi[time >= time[-1] - final].mean()
    return figures


def until(table, stop):
    """The part of a record up to 'stop'."""
    inside = np.asarray(table["time"]) <= stop
    if inside.sum() < 2 or inside.all():
        raise records.RecordError(f"the record does not reach past {stop:g} s")
    return {name: np.asarray(values)[inside] for name, values in table.items()}


def modes(wide, narrow, enable, change, amplitude, final=4e-6):
    """Figures of both records: each mode's wake-up up to the change, and each change of mode."""
    figures = analyse(until(wide, change), enable, amplitude, final)
    woken = analyse(until(narrow, change), enable, amplitude, final)
    figures.update({f"narrow_{name}": woken[name] for name in ("gain_settle_us", "cm_settle_us", "final_gain_db", "final_cm_v", "final_drift_mv")})
    to_narrow = analyse(wide, change, amplitude, final)
    to_wide = analyse(narrow, change, amplitude, final)
    figures.update({
        "to_narrow_us": to_narrow["gain_settle_us"],
        "to_wide_us": to_wide["gain_settle_us"],
        "to_narrow_cm_us": to_narrow["cm_settle_us"],
        "to_wide_cm_us": to_wide["cm_settle_us"],
        "to_narrow_step_db": to_narrow["final_gain_db"] - figures["final_gain_db"],
        "to_wide_step_db": to_wide["final_gain_db"] - woken["final_gain_db"],
        "mode_drift_mv": max(woken["final_drift_mv"], to_narrow["final_drift_mv"], to_wide["final_drift_mv"]),
    })
    return figures


def nodes(table, enable, vdd, final=4e-6):
    """Excursions of the watched nodes from EN on, and VCMI's settling against the release of PRE."""
    time = table["time"]
    if time[-1] - final <= enable:
        raise records.RecordError("the node record ends before its final window")
    low, _, high, _ = excursion.extremes(table, excursion.nodes(table, ["in_", "node_"]), enable)
    release = sampling.crossings(time, table["pre"], table["pre"].max() / 2, rising=False)
    release = release[release > enable]
    if not len(release):
        raise records.RecordError("PRE is never released after EN")
    vcmi = np.asarray(table["in_vcmi"], float)
    final_vcmi = vcmi[time >= time[-1] - final].mean()
    after = time >= enable
    settled = settled_after(time[after], np.abs(vcmi[after] - final_vcmi) <= VCMI_TOLERANCE)
    settled = time[-1] if settled is None else settled
    return {
        "node_low_mv": low * 1e3,
        "node_high_mv": (high - vdd) * 1e3,
        "pre_release_us": (release[0] - enable) * 1e6,
        "vcmi_settle_us": (settled - enable) * 1e6,
        "vcmi_lead_us": (release[0] - settled) * 1e6,
        "vcmi_low_v": vcmi[after].min(),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--final", type=float, default=4e-6, help="length of the final window, s")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        run = records.parameters(place / "wakeup_params.txt", ["ten", "tmode", "amp", "vdd"])
        figures = modes(records.read(place / "wakeup.txt", ["time"]), records.read(place / "wakeup_narrow.txt", ["time"]),
                        run["ten"], run["tmode"], run["amp"], args.final)
        table = records.read(place / "wakeup_nodes.txt", ["time", "pre", "in_vcmi"])
        figures.update(nodes(table, run["ten"], run["vdd"], args.final))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
