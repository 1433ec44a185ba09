"""Rotor bench: the pole and bandwidth of the drawn rotor's free decay in both modes, and the wiring
capacitance that its extraction put on each X, C_R and H net. The deck writes decay.txt (wide) and
decay_narrow.txt (time, h0..h3, pa)."""

import argparse
import math
import os
import re
from pathlib import Path

from . import alpha, plan, records

NETS = [f"{group}{index}" for group in ("X", "CR", "CRN", "H") for index in range(4)]
# Wide mode joins each C_R to its switched unit through the join gate, so the two nets count as one
WIDE = {f"CR{index}": (f"CR{index}", f"CRN{index}") for index in range(4)}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def bandwidth_khz(alpha1, clock=plan.CLOCK):
    """-3 dB bandwidth of a first-order complex pole of magnitude alpha1 updated at f_clk/2."""
    if not 0 < alpha1 < 1:
        raise records.RecordError(f"the pole's magnitude {alpha1:.4g} is not a decay")
    return (clock / 2) / math.pi * math.acos(1 - (1 - alpha1) ** 2 / (2 * alpha1)) / 1e3


def value(text):
    """A SPICE number with an optional scale, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise records.RecordError(f"'{text}' is not a capacitance")
    return float(match[1]) * SCALE.get(match[2], 1)


def capacitors(netlist, cell):
    """(net, net, fF) of every capacitor in the cell's extracted subcircuit, nets in upper case."""
    path = Path(netlist)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    found, inside, seen = [], False, False
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise records.RecordError(f"{path}: a capacitor line is cut off: {line.strip()}")
            found.append((words[1].upper(), words[2].upper(), value(words[3]) * 1e15))
    if not seen:
        raise records.RecordError(f"{path} has no subcircuit {cell}")
    return found


def wiring(netlist, cell, nets=NETS, groups=None):
    """fF on each net, or on each group of nets taken as one node, from the capacitors in the cell's
    extracted subcircuit, to ground and coupling alike. A capacitor inside a group does not count."""
    groups = groups or {net: (net,) for net in nets}
    members = {name: {net.upper() for net in group} for name, group in groups.items()}
    total = {name: 0.0 for name in groups}
    touched = set()
    for first, second, femtofarads in capacitors(netlist, cell):
        touched.update((first, second))
        for name, group in members.items():
            if (first in group) != (second in group):
                total[name] += femtofarads
    missing = [net for group in groups.values() for net in group if net.upper() not in touched]
    if missing:
        raise records.RecordError(f"the {cell} in {netlist} carries no extracted capacitance on {', '.join(missing)}")
    return total


def spread(values):
    """Largest less smallest of the values."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise records.RecordError(f"no spread of {values}")
    return max(values) - min(values)


def analyse(table, netlist, cell="rotor", skip=2, narrow=None):
    pole = alpha.pole(table, skip)
    figures = {"alpha1": abs(pole), "bw_khz": bandwidth_khz(abs(pole))}
    if narrow is not None:
        held = alpha.pole(narrow, skip)
        figures.update({"alpha1_narrow": abs(held), "bw_narrow_khz": bandwidth_khz(abs(held))})
    nets = wiring(netlist, cell)
    figures.update({f"{net.lower()}_ff": farads for net, farads in nets.items() if not net.startswith("CR")})
    wide = wiring(netlist, cell, groups=WIDE)
    for name in WIDE:
        figures[f"{name.lower()}_narrow_ff"] = nets[name]
        figures[f"{name.lower()}_wide_ff"] = wide[name]
    figures["cr_narrow_spread_ff"] = spread(nets[name] for name in WIDE)
    figures["cr_wide_spread_ff"] = spread(wide.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="netlist that the run simulated (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="rotor")
    args = parser.parse_args()

    def run():
        place = records.folder(args.folder)
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise records.RecordError("no netlist given and SIGNOFF_NETLIST is not set")
        figures = analyse(records.read(place / "decay.txt", ["time"]), netlist, args.cell,
                          narrow=records.read(place / "decay_narrow.txt", ["time"]))
        figures["cpu_s"] = records.cpu_seconds(place / "run.log")
        records.report(figures)

    records.main(run)


if __name__ == "__main__":
    main()
