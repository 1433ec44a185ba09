#!/usr/bin/env python3
"""Run one deck by hand at one corner, in a run folder of its own, as the sign-off tool would."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import corner as corners  # noqa: E402


def inline(path, seen=(), drop=()):
    """The file's lines with $ROOT filled in and the project's own includes read in, as the sign-off
    tool reads a deck. Includes outside the project (the kit's models) stay as absolute paths, and
    includes from the folders in 'drop' are left out, for a caller that brings those cells itself."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""(?i)^\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        name = Path(match[1]) if os.path.isabs(match[1]) else (path.parent / match[1]).resolve()
        if any(Path(folder).resolve() in name.parents for folder in drop):
            continue
        if ROOT in name.parents and name not in seen:
            lines += inline(name, (*seen, path), drop)
        else:
            lines.append(f".include {name}")
    return lines


def prepare(deck, header, drop=()):
    """The deck with the corner's models after its title, and the corner's parameters last, where
    they win over the deck's own defaults as they do in a sign-off run."""
    lines = inline(deck, drop=drop)
    split = header.split("\n")
    cut = next(index for index, line in enumerate(split) if line.startswith(".temp"))
    models, parameters = split[:cut + 1], split[cut + 1:]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], *models, *body, *parameters, ".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int, help="one mismatch sample, from the statistical models")
    parser.add_argument("--out", help="run folder (default build/sim/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="a .param after the deck's own")
    args = parser.parse_args()
    table = {entry["name"]: entry for entry in corners.tomllib.loads(corners.LIMITS.read_text())["corner"]}
    if args.corner not in table:
        sys.exit(f"simulate.py: no corner {args.corner}")
    deck = Path(args.deck).resolve()
    folder = Path(args.out or ROOT / "build" / "sim" / deck.stem / (args.corner + (f"_s{args.seed}" if args.seed else "")))
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header(table[args.corner], os.environ["PDK_ROOT"], args.seed is not None)
    header += "".join(f".param {entry}\n" for entry in args.param)
    if args.seed is not None:
        header += f".option seed={args.seed}\n"
    (folder / "run.sp").write_text(prepare(deck, header))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.split("\n"):
        if re.match(r"\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line) or re.search(r"(?i)error", line):
            print(line.strip())
    print(f"log: {folder / 'run.log'}")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
