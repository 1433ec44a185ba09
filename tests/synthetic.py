"""Records with a known answer: an ideal charge-rotation filter, written as the decks write theirs."""

import math
from pathlib import Path

import numpy as np

CLOCK = 8e6
PHASE = 1 / CLOCK
VCM = 0.6
HIGH = 1.8


def rotor(inputs, length, g=(40e-6,) * 4, c_h=9e-12, c_r=1.5e-12, start=2e-6, test=False, steps=25, reverse=False,
          narrow_at=None, c_r_narrow=1e-12):
    """Ideal history-capacitor voltages of the charge-rotation filter.

    inputs(t) gives the differential I and Q input voltages. g holds the transconductance of each
    output X0..X3 (I+, Q+, I-, Q-) for its inverter's half of the differential input. The phases
    start at 'start'; before that every capacitor is held at VCM. From the first update that starts
    at or after narrow_at, C_R is c_r_narrow. Returns time, h (4 x N) and pa.
    """
    times, values, phase_a = [0.0], [np.zeros(4)], [0.0]
    state = np.zeros(4)
    times.append(start)
    values.append(state.copy())
    phase_a.append(0.0)
    count = int((length - start) / PHASE)
    step = PHASE / steps
    for index in range(count):
        begin = start + index * PHASE
        update = 0 if test else (index // 2) % 4
        if reverse:
            update = (-update) % 4
        first = index % 2 == 0
        if first:
            if narrow_at is not None and begin >= narrow_at:
                c_r = c_r_narrow
            alpha = c_h / (c_h + c_r)
            state = state * alpha
            times.append(begin + 1e-9)
            values.append(state.copy())
            phase_a.append(HIGH)
        capacitance = c_h + c_r if first else c_h
        for part in range(steps):
            middle = begin + (part + 0.5) * step
            level_i, level_q = inputs(middle)
            currents = np.array([g[0] * level_i, g[1] * level_q, -g[2] * level_i, -g[3] * level_q]) / 2
            for output in range(4):
                state[(output - update) % 4] += currents[output] * step / capacitance
            times.append(begin + (part + 1) * step)
            values.append(state.copy())
            phase_a.append(HIGH if first and part < steps - 1 else 0.0)
    return np.array(times), VCM + np.array(values).T, np.array(phase_a)


def tones(plan_tones, phases=None, flips=None, restore=math.inf):
    """inputs(t) for complex tones: a cos(2 pi f t + p) on I and a sin(2 pi f t + p) on Q. flips
    gives, for a tone's name, the time from which its sign is reversed, until 'restore'."""
    phases = phases or [0.7 * index for index in range(len(plan_tones))]
    flips = flips or {}

    def inputs(t):
        signs = [-1.0 if flips.get(name, math.inf) <= t < restore else 1.0 for name, _, _ in plan_tones]
        i = sum(s * a * math.cos(2 * math.pi * f * t + p) for (_, f, a), p, s in zip(plan_tones, phases, signs))
        q = sum(s * a * math.sin(2 * math.pi * f * t + p) for (_, f, a), p, s in zip(plan_tones, phases, signs))
        return i, q

    return inputs


def write(path, columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def filter_record(path, plan_tones, flip=18e-6, flipped=("image",), pattern=0.0, length=30e-6, restore=math.inf, **options):
    """The filter bench's record. The flipped tones reverse their sign at 'flip' until 'restore'.
    pattern adds a switch-charge pattern to H0 that alternates every update, which lands on the
    output's Nyquist frequency."""
    time, h, pa = rotor(tones(plan_tones, flips=dict.fromkeys(flipped, flip), restore=restore), length, **options)
    h = h.copy()
    h[0] += pattern * np.where(np.floor((time - 2e-6 - 0.5e-9) / (2 * PHASE)) % 2 == 0, 1.0, -1.0)
    write(path, {"time": time, "h0": h[0], "h1": h[1], "h2": h[2], "h3": h[3], "pa": pa})


def filter_params(path, plan_tones, flip=18e-6, narrow=None, restore=None):
    """filter_params.txt as the filter deck prints it."""
    lines = [f"f{index} = {abs(frequency):e}" for index, (_, frequency, _) in enumerate(plan_tones, start=1)]
    lines += [f"a{index} = {amplitude:e}" for index, (_, _, amplitude) in enumerate(plan_tones, start=1)]
    lines.append(f"tflip = {flip:e}")
    if narrow is not None:
        lines += [f"tnarrow = {narrow:e}", f"tflip2 = {restore:e}"]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_gain(g=40e-6, c_h=9e-12, c_r=1.5e-12, frequency=1e6):
    """G = g T / C_R x (1 + alpha) / (2 alpha) x W, with the window W at the given tone."""
    from measure import plan
    alpha = c_h / (c_h + c_r)
    return g * (2 * PHASE) / c_r * (1 + alpha) / (2 * alpha) * plan.window(alpha, frequency)


def ideal_response(frequency, alpha, gain_at_centre):
    """|H(f)| of the ideal first-order complex pole alpha exp(j pi/2) at 4 MS/s (window left out)."""
    omega = 2 * math.pi * frequency / (CLOCK / 2)
    return gain_at_centre * (1 - alpha) / abs(1 - alpha * complex(math.cos(math.pi / 2 - omega), math.sin(math.pi / 2 - omega)))


def run_log(folder, seconds=12.5):
    """A run.log that ends as ngspice's rusage leaves it."""
    Path(folder, "run.log").write_text(f"Note: no compatibility mode selected!\nTotal analysis time (seconds) = {seconds}\n")


def measure(module, folder, *arguments, environment=None):
    """Run 'python3 -m measure.MODULE FOLDER ARGUMENTS' as the sign-off tool does: (exit code, figures)."""
    import os
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", str(folder), *arguments], cwd=root, capture_output=True,
                          text=True, env=dict(os.environ, **(environment or {})))
    figures = {}
    for line in done.stdout.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done.returncode, figures
