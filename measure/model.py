"""Model bench: the real-number model's parameters from block runs at the corner, its response from
the filter bench's tone plan in both bandwidth modes, and its centre gain against a whole-circuit
centre tone on the transistors, wide and then narrow, and the same for the model with the defaults
that it ships with, which are the typical corner's. Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. With --sweep it runs only the dense sweep for the datasheet's curve, in a folder
where the bench has run."""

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

# Reference: a centre tone on both views. The wide gain is the mean of the same end-of-PB samples,
# and NARROW rises as the wide window closes. The narrow gain is fitted with the pole's transient
# from the second narrow update to the end, about one and a half time constants, so the record
# need not wait for the narrow mode to settle.
REFERENCE_AMPLITUDE = 2e-3
REFERENCE_STOP = 19e-6
AVERAGE = (11e-6, 15e-6)
NARROW_AT = 15e-6
NARROW_SKIP = 1
# The mode of an update is read this long before its end of PB, inside PB
MODE_LEAD = 60e-9

# Plan record as the filter bench runs it, and the dense sweep for the datasheet's curve, which is
# run outside the bench because it costs more than the rest of the model runs together
PLAN_STOP, PLAN_FLIP = 30e-6, 18e-6
SWEEP = [k * 50e3 for k in range(-39, 40)]
SWEEP_STOP, SWEEP_SINCE = 60e-6, 10e-6

# Free decay of the model, started after the precharge
DECAY_AT, DECAY_STOP, DECAY_START = 4e-6, 9e-6, 0.1

# The rotor bench's free decay with one unit of each C_R held
NARROW_DECAY = "decay_narrow.txt"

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


def settling_fit(instants, y, pole=None):
    """(settled level, pole) of end-of-PB samples, one an update, that approach their level with one
    first-order transient, y_n = level + c pole^n, beside the rotation pattern's lines. Without a
    pole, the pole is fitted as well: a first guess from y_n+1 = pole y_n + q, then Gauss-Newton on
    the pole with the linear terms solved at every step."""
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    if instants.shape != y.shape or len(y) < 12:
        raise records.RecordError(f"a settling fit needs 12 samples or more, one an update, and has {len(y)}")
    steps = (instants - instants[0]) * plan.UPDATE
    n = np.round(steps)
    if np.max(np.abs(steps - n)) > 0.05 or np.any(np.diff(n) != 1):
        raise records.RecordError("the samples of a settling fit are not one an update")
    lines = [np.exp(2j * np.pi * f * (instants - instants[0])) for f in filter_bench.NUISANCE if f != 0.0]

    def solve(p):
        basis = np.column_stack([np.ones(len(y)), p ** n, *lines])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return coefficients, y - basis @ coefficients

    if pole is None:
        guess, *_ = np.linalg.lstsq(np.column_stack([y[:-1], np.ones(len(y) - 1)]), y[1:], rcond=None)
        pole = complex(guess[0])
        step = 1e-7
        for _ in range(50):
            if not 0.3 < abs(pole) < 1.0:
                raise records.RecordError(f"the settling fit finds a pole of {abs(pole):.4g}, which is no first-order transient")
            _, residual = solve(pole)
            columns = [(solve(pole + change)[1] - residual) / step for change in (step, 1j * step)]
            jacobian = np.column_stack([np.concatenate([c.real, c.imag]) for c in columns])
            delta, *_ = np.linalg.lstsq(jacobian, -np.concatenate([residual.real, residual.imag]), rcond=None)
            pole += complex(delta[0], delta[1])
            if abs(complex(delta[0], delta[1])) < 1e-10:
                break
        else:
            raise records.RecordError("the settling fit does not converge on a pole")
    coefficients, residual = solve(pole)
    if not 0.3 < abs(pole) < 1.0:
        raise records.RecordError(f"the settling fit finds a pole of {abs(pole):.4g}, which is no first-order transient")
    return complex(coefficients[0]), complex(pole)


def sweep_gains(instants, y, frequencies, amplitude, since=SWEEP_SINCE):
    """Gain of each tone of a multi-tone record, which lands at f - f_clk/8."""
    instants, y = np.asarray(instants, float), np.asarray(y, complex)
    inside = instants >= since
    found = spectral.fit_tones(instants[inside], y[inside], [f - plan.CENTRE for f in frequencies], plan.UPDATE)
    return np.abs(found) / amplitude


def block_parameters(folder):
    """The model's transconductor and rotor parameters from the noise deck's run folder, C_R and its
    connect path in both modes."""
    values = {"g": noise.transconductance(folder / "noise_gm.txt"),
              **records.parameters(folder / "noise_blocks.txt", ["r_out", "c_x", "r_rot", "r_con", "r_con_narrow"])}
    caps = records.parameters(folder / "noise_caps.txt", ["c_h", "c_r", "c_r_narrow"])
    values.update(c_r=caps["c_r"], c_r_narrow=caps["c_r_narrow"], c_h=caps["c_h"] + PIN_LOAD)
    if not (values["g"] > 0 and values["r_out"] > 0 and 0 < values["c_x"] < values["c_r"] < values["c_h"]):
        raise records.RecordError(f"the block run gave no usable transconductor or capacitances: {values}")
    # Two units of three, give or take the switches and wiring that stay with C_R
    if not 0.55 < values["c_r_narrow"] / values["c_r"] < 0.8:
        raise records.RecordError(f"C_R reads {values['c_r_narrow']:g} F with one unit held against {values['c_r']:g} F, "
                                  "which is not two units of three")
    for name in ("r_rot", "r_con", "r_con_narrow"):
        if not 0 < values[name] < SWITCH_LIMIT:
            raise records.RecordError(f"{name} reads {values[name]:g} Ohm, which is no gate that is on")
    return {name: values[name] for name in ("g", "r_out", "c_r", "c_h", "c_x", "r_rot", "r_con", "c_r_narrow", "r_con_narrow")}


def check_reference(ran):
    """The reference deck's printed plan must be one centre tone, never reversed within the record,
    with NARROW rising where the bench expects it."""
    silent = all(ran[f"a{index}"] == 0 for index in range(2, 9))
    if not (math.isclose(ran["f1"], plan.CENTRE) and math.isclose(ran["a1"], REFERENCE_AMPLITUDE) and silent and ran["tflip"] > REFERENCE_STOP):
        raise records.RecordError(f"the reference deck ran {ran}, not one centre tone of {REFERENCE_AMPLITUDE:g} V")
    if not (math.isclose(ran["tnarrow"], NARROW_AT) and math.isclose(ran["tstop"], REFERENCE_STOP)):
        raise records.RecordError(f"the reference deck raises NARROW at {ran['tnarrow']:g} s and stops at {ran['tstop']:g} s, "
                                  f"not at {NARROW_AT:g} s and {REFERENCE_STOP:g} s")


def first_narrow(instants, narrow, name):
    """Index of the first narrow update of a record that starts wide and stays narrow once NARROW is in."""
    narrow = np.asarray(narrow, bool)
    if not narrow.any() or narrow[0]:
        raise records.RecordError(f"the {name} record never goes from wide to narrow")
    first = int(np.argmax(narrow))
    if not narrow[first:].all():
        raise records.RecordError(f"the {name} record leaves narrow mode again")
    if instants[first] < AVERAGE[1]:
        raise records.RecordError(f"the {name} record is narrow at {instants[first]:g} s, inside the wide window")
    return first


def gain_errors(reference, model_time, model_y, model_narrow):
    """Centre gains of both views in both modes, and the model's minus the transistors' in dB. The
    wide gains are the mean of the same window. The narrow gains are each record's settled level,
    fitted from the same update on, where both must have gone narrow."""
    instants = sampling.pb_ends(reference["time"], sampling.column(reference, "pa"))
    y, _ = sampling.outputs(reference, instants)
    swing = sampling.column(reference, "nar")
    level = (swing.max() + swing.min()) / 2
    if swing.max() - swing.min() < 0.5:
        raise records.RecordError("NAR never moves in the reference record")
    narrow = sampling.sample(reference["time"], swing, instants - MODE_LEAD) > level

    model_time, model_y = np.asarray(model_time, float), np.asarray(model_y, complex)
    transistor_first = first_narrow(instants, narrow, "reference")
    model_first = first_narrow(model_time, model_narrow, "model")
    if abs(instants[transistor_first] - model_time[model_first]) > 0.5 / plan.UPDATE:
        raise records.RecordError(f"the transistors go narrow at {instants[transistor_first]:g} s and the model at "
                                  f"{model_time[model_first]:g} s")

    figures = {"transistors": settled_gain(instants, y, REFERENCE_AMPLITUDE),
               "model": settled_gain(model_time, model_y, REFERENCE_AMPLITUDE)}
    for name, (times, samples, first) in {"transistors": (instants, y, transistor_first),
                                          "model": (model_time, model_y, model_first)}.items():
        since = first + NARROW_SKIP
        narrow_level, pole = settling_fit(times[since:], samples[since:])
        figures[f"{name}_narrow"] = abs(narrow_level) / REFERENCE_AMPLITUDE
        figures[f"{name}_narrow_pole"] = abs(pole)
    figures["error_db"] = spectral.db(figures["model"] / figures["transistors"])
    figures["error_narrow_db"] = spectral.db(figures["model_narrow"] / figures["transistors_narrow"])
    return figures


def write_params(path, values):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


class Runner:
    """ngspice decks and model runs in one run folder."""

    def __init__(self, place, header=None, netlist=None):
        """With no header and netlist, the runner makes model runs only."""
        self.place = Path(place)
        self.header, self.netlist = (Path(header), Path(netlist)) if header else (None, None)
        self.cpu = 0.0
        self.narrow = {}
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

    def model(self, name, params, tones=(), stop=15e-6, flip=None, decay=None, narrow=None):
        """End-of-PB samples (time, y) of one model run. NARROW rises at 'narrow' seconds (0 for the
        whole run), and self.narrow[name] tells which updates ran narrow."""
        return self.models({name: dict(tones=tones, stop=stop, flip=flip, decay=decay, narrow=narrow)}, params)[name]

    def models(self, runs, params):
        """{name: (time, y)} of model runs that go side by side; runs maps a name to the keywords of
        model(). With params None the model runs with the defaults that it ships with."""
        folder = self.place / "model"
        folder.mkdir(exist_ok=True)
        started = {}
        for name, run in runs.items():
            out = folder / f"{name}.txt"
            arguments = ["vvp", "-n", str(self.binary), f"+stop={run.get('stop', 15e-6) * 1e9:.6g}", f"+out={out}"]
            if params is not None:
                arguments.append(f"+model_params={params}")
            if run.get("tones"):
                (folder / f"{name}.tones").write_text("".join(f"{f:.9g} {a:.9g} {p:.9g} {int(s)}\n" for f, a, p, s in run["tones"]))
                arguments.append(f"+tones={folder / f'{name}.tones'}")
            if run.get("flip") is not None:
                arguments.append(f"+flip_at={run['flip'] * 1e9:.6g}")
            if run.get("decay") is not None:
                arguments += [f"+decay={run['decay']:.6g}", f"+decay_at={DECAY_AT * 1e9:.6g}"]
            if run.get("narrow") is not None:
                arguments.append(f"+narrow_at={run['narrow'] * 1e9:.6g}")
            started[name] = (out, subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
        results, failures = {}, []
        for name, (out, process) in started.items():
            stdout, stderr = process.communicate()
            if process.returncode or "FATAL" in stdout.upper() or "ERROR" in stdout.upper():
                failures.append(records.RecordError(f"the model run {name} failed: {(stdout + stderr).strip()[-300:]}"))
                continue
            table = records.read(out, ["time", "a", "b", "nar"])
            results[name] = (table["time"], table["a"] + 1j * table["b"])
            self.narrow[name] = table["nar"] > 0.5
        if failures:
            raise failures[0]
        return results


def extract(runner, vdd, vddd):
    """The model's parameters from the block runs, and the transistors' rotating pole beside them in
    each mode."""
    values = block_parameters(runner.spice("blocks", BLOCKS))
    rotation = runner.spice("rotation", ROTATION)
    poles = {"alpha1": abs(alpha.pole(records.read(rotation / "decay.txt", ["time"]))),
             "alpha1_narrow": abs(alpha.pole(records.read(rotation / NARROW_DECAY, ["time"])))}
    values.update(delays(records.read(rotation / "drive.txt", ["time"]), vdd, vddd))
    return values, poles


def plan_response(time, y, alpha):
    """The filter bench's figures from a model plan record, from the end of the start-up on."""
    settled = time >= plan.SETTLE
    return filter_bench.analyse_samples(time[settled], y[settled], PLAN_FLIP, alpha=alpha)


def run_bench(place, header, netlist, vdd, vddd):
    runner = Runner(place, header, netlist)

    # The transistor reference runs beside the block runs: it gives the model nothing, it is only
    # compared with
    reference_run = runner.start("reference", REFERENCE)
    try:
        values, poles = extract(runner, vdd, vddd)
    except records.RecordError:
        reference_run[2].wait()
        reference_run[1].close()
        raise
    reference = runner.finish(reference_run)
    check_reference(records.parameters(reference / "reference_params.txt",
                                       ["f1", "tflip", "tnarrow", "tstop"] + [f"a{index}" for index in range(1, 9)]))

    # Model runs, at most three at a time: its own free decay in each mode, the reference tone, and the
    # filter bench's tone plan in each mode
    runner.compile()
    params = runner.place / "model_params.txt"
    write_params(params, values)
    plan_tones = [(f, a, p, name in plan.FLIPPED) for (name, f, a), p in zip(plan.TONES, PHASES)]
    runs = runner.models({
        "decay": dict(stop=DECAY_STOP, decay=DECAY_START),
        "decay_narrow": dict(stop=DECAY_STOP, decay=DECAY_START, narrow=0.0),
        "reference": dict(tones=[(plan.CENTRE, REFERENCE_AMPLITUDE, 0.0, False)], stop=REFERENCE_STOP, narrow=NARROW_AT),
    }, params)
    runs.update(runner.models({
        "plan": dict(tones=plan_tones, stop=PLAN_STOP, flip=PLAN_FLIP),
        "plan_narrow": dict(tones=plan_tones, stop=PLAN_STOP, flip=PLAN_FLIP, narrow=0.0),
    }, params))
    # The model as a user receives it: no parameter file, so its defaults, on the same reference tone
    runs.update(runner.models({
        "shipped": dict(tones=[(plan.CENTRE, REFERENCE_AMPLITUDE, 0.0, False)], stop=REFERENCE_STOP, narrow=NARROW_AT),
    }, None))

    model_poles = {name: decay_pole(*runs[run], DECAY_AT + 2 / plan.UPDATE) for name, run in
                   (("model_alpha1", "decay"), ("model_alpha1_narrow", "decay_narrow"))}
    if not runner.narrow["decay_narrow"][-1] or runner.narrow["decay"].any():
        raise records.RecordError("the model's free decays did not run in their modes")
    reference_table = records.read(reference / "reference.txt", ["time"])
    gains = gain_errors(reference_table, *runs["reference"], runner.narrow["reference"])
    shipped = gain_errors(reference_table, *runs["shipped"], runner.narrow["shipped"])
    wide = plan_response(*runs["plan"], plan.ALPHA_NOMINAL)
    narrow = plan_response(*runs["plan_narrow"], plan.ALPHA_NARROW)

    return {
        "gain_error_db": gains["error_db"],
        "gain_error_narrow_db": gains["error_narrow_db"],
        "shipped_error_db": shipped["error_db"],
        "shipped_error_narrow_db": shipped["error_narrow_db"],
        "shipped_gain_db": spectral.db(shipped["model"]),
        "shipped_gain_narrow_db": spectral.db(shipped["model_narrow"]),
        "atten_1p6_db": wide["atten_high_db"],
        "model_gain_db": spectral.db(gains["model"]),
        "transistor_gain_db": spectral.db(gains["transistors"]),
        "model_gain_narrow_db": spectral.db(gains["model_narrow"]),
        "transistor_gain_narrow_db": spectral.db(gains["transistors_narrow"]),
        "centre_mhz": wide["centre_mhz"],
        "bw_khz": wide["bw_khz"],
        "image_db": wide["image_own_db"],
        "plan_gain_db": wide["gain_db"],
        "centre_narrow_mhz": narrow["centre_mhz"],
        "bw_narrow_khz": narrow["bw_khz"],
        "image_narrow_db": narrow["image_own_db"],
        "plan_gain_narrow_db": narrow["gain_db"],
        "atten_1p6_narrow_db": narrow["atten_high_db"],
        **poles,
        **model_poles,
        "reference_pole_narrow": gains["transistors_narrow_pole"],
        "model_reference_pole_narrow": gains["model_narrow_pole"],
        "g_us": values["g"] * 1e6,
        "r_out_mohm": values["r_out"] / 1e6,
        "c_r_pf": values["c_r"] * 1e12,
        "c_r_narrow_pf": values["c_r_narrow"] * 1e12,
        "c_h_pf": values["c_h"] * 1e12,
        "c_h_node_pf": (values["c_h"] - PIN_LOAD) * 1e12,
        "c_x_ff": values["c_x"] * 1e15,
        "r_rot_ohm": values["r_rot"],
        "r_con_ohm": values["r_con"],
        "r_con_narrow_ohm": values["r_con_narrow"],
        **{name + "_ns": values[name] for name in ("t_rot_on", "t_rot_off", "t_con_on", "t_con_off", "t_rst_on", "t_rst_off")},
        "spice_cpu_s": runner.cpu,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime,
    }


# Tone phases as benches/filter_stimulus.spice sets them, in plan order
PHASES = [0.0, 0.7, 1.4, 2.1, 2.8, 3.5, 4.2, 4.9]


# The datasheet's curves, one a bandwidth mode
SWEEP_FILES = {"wide": "model_sweep.csv", "narrow": "model_sweep_narrow.csv"}


def write_sweep(place):
    """model_sweep.csv and model_sweep_narrow.csv: the model's gain at the SWEEP tones, wide and with
    NARROW high from the start, with the parameters that the bench wrote into its run folder. Returns
    the wide one's path."""
    place = Path(place)
    params = place / "model_params.txt"
    if not params.is_file():
        raise records.RecordError(f"{params} is missing: the model bench has not run in {place}")
    runner = Runner(place)
    runner.compile()
    tones = [(f, 1e-3, 0.0, False) for f in SWEEP]
    runs = runner.models({
        "sweep": dict(tones=tones, stop=SWEEP_STOP),
        "sweep_narrow": dict(tones=tones, stop=SWEEP_STOP, narrow=0.0),
    }, params)
    # Only the fitted samples are checked, because the first one, taken before any update, reads wide in both runs
    fitted = {run: runs[run][0] >= SWEEP_SINCE for run in runs}
    if runner.narrow["sweep"][fitted["sweep"]].any() or not runner.narrow["sweep_narrow"][fitted["sweep_narrow"]].all():
        raise records.RecordError("the model's sweeps did not run in their modes")

    for mode, run in (("wide", "sweep"), ("narrow", "sweep_narrow")):
        gains = sweep_gains(*runs[run], SWEEP, 1e-3)
        with open(place / SWEEP_FILES[mode], "w") as table_file:
            table_file.write("f_hz,gain_db\n")
            table_file.writelines(f"{f:.6g},{spectral.db(gain):.4f}\n" for f, gain in zip(SWEEP, gains))
    return place / SWEEP_FILES["wide"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sweep", action="store_true", help="only the dense sweep, in a folder where the bench has run")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        if args.sweep:
            write_sweep(place)
            for name in SWEEP_FILES.values():
                print(f"model sweep: {place / name}")
            return
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
            if not os.environ.get(name):
                raise records.RecordError(f"{name} is not set")
        records.report(run_bench(place, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))

    records.main(run)


if __name__ == "__main__":
    main()
