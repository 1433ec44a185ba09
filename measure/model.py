"""Model bench: the real-number model's parameters from block runs at the corner, its response from
the filter bench's tone plan, and its centre gain against a whole-circuit centre tone on the
transistors. Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. With --sweep it runs
only the dense sweep for the datasheet's curve, in a folder where the bench has run."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import alpha, filter as filter_bench, noise, plan, records, sampling, spectral

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import simulate  # noqa: E402

SOURCES = [ROOT / "rtl" / "phasegen.sv", ROOT / "model" / "hamrot_model.sv", ROOT / "model" / "model_bench.sv"]
# The project's own decks: the transconductor and rotor nodes, the rotor's rotating decay with its
# driver, and the whole circuit with a centre tone. The analog cells come from the sign-off netlist.
BLOCKS = ROOT / "benches" / "noise.sp"
ROTATION = ROOT / "benches" / "rotor.sp"
REFERENCE = ROOT / "benches" / "model_reference.sp"
CELLS = ROOT / "build" / "netlists"

# Reference: a centre tone on both views, averaged over the same end-of-PB samples
REFERENCE_AMPLITUDE = 2e-3
REFERENCE_STOP = 15e-6
AVERAGE = (11e-6, 15e-6)

# Plan record as the filter bench runs it, and the dense sweep for the datasheet's curve, which is
# run outside the bench because it costs more than the rest of the model runs together
PLAN_STOP, PLAN_FLIP = 30e-6, 18e-6
SWEEP = [k * 50e3 for k in range(-39, 40)]
SWEEP_STOP, SWEEP_SINCE = 60e-6, 10e-6

# Free decay of the model, started after the precharge
DECAY_AT, DECAY_STOP, DECAY_START = 4e-6, 9e-6, 0.1

# The filter records and the rotor bench load each output pin with 100 fF, beside the H node
PIN_LOAD = 100e-15

# An on gate reads hundreds of Ohm to a few kOhm; anything near this means a gate that never turned on
SWITCH_LIMIT = 100e3

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def delays(table, vdd, vddd):
    """Switch delays of the clock driver in ns: from each edge of its input at half VDDD to the next
    edge of its output at half VDDA, the median over the record."""
    time = table["time"]
    pairs = {"rot": ("rot1", "rt1"), "con": ("pa", "con"), "rst": ("pb", "rst")}
    found = {}
    for name, (driven, gate) in pairs.items():
        for label, rising in (("on", True), ("off", False)):
            inputs = sampling.crossings(time, sampling.column(table, driven), vddd / 2, rising)
            outputs = sampling.crossings(time, sampling.column(table, gate), vdd / 2, rising)
            lags = []
            for edge in inputs:
                later = outputs[outputs >= edge]
                if len(later):
                    lags.append(later[0] - edge)
            if not lags:
                raise records.RecordError(f"{gate} never follows {driven} {'up' if rising else 'down'}")
            lag = float(np.median(lags)) * 1e9
            if not 0 < lag < 30:
                raise records.RecordError(f"{gate} follows {driven} after {lag:.3g} ns, which is no gate delay")
            found[f"t_{name}_{label}"] = lag
    return found


def settled_gain(instants, y, amplitude, window=AVERAGE):
    """|mean of y| over the end-of-PB samples inside the window, against the tone's amplitude."""
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    inside = (instants >= window[0]) & (instants <= window[1])
    if inside.sum() < 8:
        raise records.RecordError(f"only {inside.sum()} samples lie between {window[0]:g} and {window[1]:g} s")
    return abs(np.mean(y[inside])) / amplitude


def decay_pole(instants, y, since):
    """Pole magnitude of a free decay: the ratio of successive samples after 'since'."""
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    y = y[instants > since]
    if len(y) < 4 or np.min(np.abs(y)) < 1e-9:
        raise records.RecordError("the model's decay holds too few samples or dies out")
    return abs(np.vdot(y[:-1], y[1:]) / np.vdot(y[:-1], y[:-1]))


def sweep_gains(instants, y, frequencies, amplitude, since=SWEEP_SINCE):
    """Gain of each tone of a multi-tone record, which lands at f - f_clk/8."""
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    inside = instants >= since
    found = spectral.fit_tones(instants[inside], y[inside], [f - plan.CENTRE for f in frequencies], plan.UPDATE)
    return np.abs(found) / amplitude


def block_parameters(folder):
    """The model's transconductor and rotor parameters from the noise deck's run folder."""
    values = {"g": noise.transconductance(folder / "noise_gm.txt"),
              **records.parameters(folder / "noise_blocks.txt", ["r_out", "c_x", "r_rot", "r_con"])}
    caps = records.parameters(folder / "noise_caps.txt", ["c_h", "c_r"])
    values.update(c_r=caps["c_r"], c_h=caps["c_h"] + PIN_LOAD)
    if not (values["g"] > 0 and values["r_out"] > 0 and 0 < values["c_x"] < values["c_r"] < values["c_h"]):
        raise records.RecordError(f"the block run gave no usable transconductor or capacitances: {values}")
    for name in ("r_rot", "r_con"):
        if not 0 < values[name] < SWITCH_LIMIT:
            raise records.RecordError(f"{name} reads {values[name]:g} Ohm, which is no gate that is on")
    return {name: values[name] for name in ("g", "r_out", "c_r", "c_h", "c_x", "r_rot", "r_con")}


def check_reference(ran):
    """The reference deck's printed plan must be one centre tone, never reversed within the record."""
    silent = all(ran[f"a{index}"] == 0 for index in range(2, 9))
    if not (math.isclose(ran["f1"], plan.CENTRE) and math.isclose(ran["a1"], REFERENCE_AMPLITUDE) and silent and ran["tflip"] > REFERENCE_STOP):
        raise records.RecordError(f"the reference deck ran {ran}, not one centre tone of {REFERENCE_AMPLITUDE:g} V")


def gain_error(reference, model_time, model_y):
    """(model minus transistors in dB, model gain, transistor gain) at the centre tone: the reference
    record's end-of-PB outputs and the model's samples, averaged over the same window."""
    instants = sampling.pb_ends(reference["time"], sampling.column(reference, "pa"))
    y, _ = sampling.outputs(reference, instants)
    transistors = settled_gain(instants, y, REFERENCE_AMPLITUDE)
    model = settled_gain(model_time, model_y, REFERENCE_AMPLITUDE)
    return spectral.db(model / transistors), model, transistors


def write_params(path, values):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


class Runner:
    """ngspice decks and model runs in one run folder."""

    def __init__(self, place, header=None, netlist=None):
        """With no header and netlist, the runner makes model runs only."""
        self.place = Path(place)
        self.header, self.netlist = (Path(header), Path(netlist)) if header else (None, None)
        self.cpu = 0.0
        for path in ((self.header, self.netlist) if header else ()) + tuple(SOURCES):
            if not path.is_file():
                raise records.RecordError(f"{path} is missing")

    def start(self, name, deck):
        """Start one of the project's decks at the corner, with the sign-off netlist's cells in place of
        its own includes of them, in a folder of its own."""
        if self.header is None:
            raise records.RecordError("this runner has no corner header or netlist for ngspice")
        folder = self.place / name
        folder.mkdir(parents=True, exist_ok=True)
        if not deck.is_file():
            raise records.RecordError(f"{deck} is missing")
        header = self.header.read_text() + f".include {self.netlist}\n"
        try:
            (folder / "run.sp").write_text(simulate.prepare(deck, header, drop=[CELLS]))
        except OSError as error:
            raise records.RecordError(f"{deck} cannot be read with its includes: {error}") from None
        (folder / ".spiceinit").write_text(SPICEINIT)
        log = open(folder / "run.log", "w")
        return folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    def finish(self, started):
        folder, log, process = started
        code = process.wait()
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        errors = [line for line in text.split("\n") if re.match(r"(?i)\s*error", line)]
        if code or errors:
            raise records.RecordError(f"ngspice failed in {folder}: {(errors or ['exit %d' % code])[0].strip()}")
        self.cpu += records.cpu_seconds(folder / "run.log")
        return folder

    def spice_all(self, decks):
        """{name: folder} of decks that run side by side, one ngspice thread each. Every run is waited
        for before the first failure is raised."""
        started, failures = {}, []
        try:
            for name, deck in decks:
                started[name] = self.start(name, deck)
        finally:
            folders = {}
            for name, run in started.items():
                try:
                    folders[name] = self.finish(run)
                except records.RecordError as error:
                    failures.append(error)
        if failures:
            raise failures[0]
        return folders

    def spice(self, name, deck):
        return self.spice_all([(name, deck)])[name]

    def compile(self):
        self.binary = self.place / "model_bench.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if done.returncode:
            raise records.RecordError(f"iverilog failed: {done.stderr.strip()}")

    def model(self, name, params, tones=(), stop=15e-6, flip=None, decay=None):
        """End-of-PB samples (time, y) of one model run."""
        return self.models({name: dict(tones=tones, stop=stop, flip=flip, decay=decay)}, params)[name]

    def models(self, runs, params):
        """{name: (time, y)} of model runs that go side by side; runs maps a name to the keywords of
        model()."""
        folder = self.place / "model"
        folder.mkdir(exist_ok=True)
        started = {}
        for name, run in runs.items():
            out = folder / f"{name}.txt"
            arguments = ["vvp", "-n", str(self.binary), f"+model_params={params}", f"+stop={run.get('stop', 15e-6) * 1e9:.6g}", f"+out={out}"]
            if run.get("tones"):
                (folder / f"{name}.tones").write_text("".join(f"{f:.9g} {a:.9g} {p:.9g} {int(s)}\n" for f, a, p, s in run["tones"]))
                arguments.append(f"+tones={folder / f'{name}.tones'}")
            if run.get("flip") is not None:
                arguments.append(f"+flip_at={run['flip'] * 1e9:.6g}")
            if run.get("decay") is not None:
                arguments += [f"+decay={run['decay']:.6g}", f"+decay_at={DECAY_AT * 1e9:.6g}"]
            started[name] = (out, subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
        results, failures = {}, []
        for name, (out, process) in started.items():
            stdout, stderr = process.communicate()
            if process.returncode or "FATAL" in stdout.upper() or "ERROR" in stdout.upper():
                failures.append(records.RecordError(f"the model run {name} failed: {(stdout + stderr).strip()[-300:]}"))
                continue
            table = records.read(out, ["time", "a", "b"])
            results[name] = (table["time"], table["a"] + 1j * table["b"])
        if failures:
            raise failures[0]
        return results


def extract(runner, vdd, vddd):
    """The model's parameters from the block runs, and the transistors' rotating pole beside them."""
    folders = runner.spice_all([("blocks", BLOCKS), ("rotation", ROTATION)])
    values = block_parameters(folders["blocks"])
    rotation = folders["rotation"]
    alpha1 = abs(alpha.pole(records.read(rotation / "decay.txt", ["time"])))
    values.update(delays(records.read(rotation / "drive.txt", ["time"]), vdd, vddd))
    return values, alpha1


def run_bench(place, header, netlist, vdd, vddd):
    runner = Runner(place, header, netlist)

    # The transistor reference runs beside the block runs: it gives the model nothing, it is only
    # compared with
    reference_run = runner.start("reference", REFERENCE)
    try:
        values, alpha1 = extract(runner, vdd, vddd)
    except records.RecordError:
        reference_run[2].wait()
        reference_run[1].close()
        raise
    reference = runner.finish(reference_run)
    check_reference(records.parameters(reference / "reference_params.txt", ["f1", "tflip"] + [f"a{index}" for index in range(1, 9)]))

    # Model runs: its own free decay, the reference tone and the filter bench's tone plan
    runner.compile()
    params = runner.place / "model_params.txt"
    write_params(params, values)
    plan_tones = [(f, a, p, name in plan.FLIPPED) for (name, f, a), p in zip(plan.TONES, PHASES)]
    runs = runner.models({
        "decay": dict(stop=DECAY_STOP, decay=DECAY_START),
        "reference": dict(tones=[(plan.CENTRE, REFERENCE_AMPLITUDE, 0.0, False)], stop=REFERENCE_STOP),
        "plan": dict(tones=plan_tones, stop=PLAN_STOP, flip=PLAN_FLIP),
    }, params)

    time, y = runs["decay"]
    model_alpha1 = decay_pole(time, y, DECAY_AT + 2 / plan.UPDATE)
    error_db, model, transistors = gain_error(records.read(reference / "reference.txt", ["time"]), *runs["reference"])
    time, y = runs["plan"]
    settled = time >= plan.SETTLE
    response = filter_bench.analyse_samples(time[settled], y[settled], PLAN_FLIP)

    return {
        "gain_error_db": error_db,
        "atten_1p6_db": response["atten_high_db"],
        "model_gain_db": spectral.db(model),
        "transistor_gain_db": spectral.db(transistors),
        "centre_mhz": response["centre_mhz"],
        "bw_khz": response["bw_khz"],
        "image_db": response["image_own_db"],
        "plan_gain_db": response["gain_db"],
        "alpha1": alpha1,
        "model_alpha1": model_alpha1,
        "g_us": values["g"] * 1e6,
        "r_out_mohm": values["r_out"] / 1e6,
        "c_r_pf": values["c_r"] * 1e12,
        "c_h_pf": values["c_h"] * 1e12,
        "c_h_node_pf": (values["c_h"] - PIN_LOAD) * 1e12,
        "c_x_ff": values["c_x"] * 1e15,
        "r_rot_ohm": values["r_rot"],
        "r_con_ohm": values["r_con"],
        **{name + "_ns": values[name] for name in ("t_rot_on", "t_rot_off", "t_con_on", "t_con_off", "t_rst_on", "t_rst_off")},
        "spice_cpu_s": runner.cpu,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime,
    }


# Tone phases as benches/filter_stimulus.spice sets them, in plan order
PHASES = [0.0, 0.7, 1.4, 2.1, 2.8, 3.5, 4.2, 4.9]


def write_sweep(place):
    """model_sweep.csv: the model's gain at the SWEEP tones, with the parameters that the bench wrote
    into its run folder."""
    place = Path(place)
    params = place / "model_params.txt"
    if not params.is_file():
        raise records.RecordError(f"{params} is missing: the model bench has not run in {place}")
    runner = Runner(place)
    runner.compile()
    time, y = runner.model("sweep", params, [(f, 1e-3, 0.0, False) for f in SWEEP], stop=SWEEP_STOP)
    gains = sweep_gains(time, y, SWEEP, 1e-3)
    with open(place / "model_sweep.csv", "w") as table_file:
        table_file.write("f_hz,gain_db\n")
        table_file.writelines(f"{f:.6g},{spectral.db(gain):.4f}\n" for f, gain in zip(SWEEP, gains))
    return place / "model_sweep.csv"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sweep", action="store_true", help="only the dense sweep, in a folder where the bench has run")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        if args.sweep:
            print(f"model sweep: {write_sweep(place)}")
            return
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
            if not os.environ.get(name):
                raise records.RecordError(f"{name} is not set")
        records.report(run_bench(place, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))

    records.main(run)


if __name__ == "__main__":
    main()
