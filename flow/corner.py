#!/usr/bin/env python3
"""Write the model header of one corner of signoff/hamrot.limits.toml, for decks run by hand."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "hamrot.limits.toml"


def section(library, name):
    text = library.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        sys.exit(f"corner.py: no section {name} in {library}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, root, mismatch=False):
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(section(library, corner["process"] + ("_mm" if mismatch else "")))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    # The kit pairs its passive corners with typical transistors only, so swap them in
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    lines = [f"* {corner['name']}", text, f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner name, e.g. tt_027C_1v80")
    parser.add_argument("--mismatch", action="store_true", help="the statistical section of the process")
    parser.add_argument("--pdk-root", default=None)
    args = parser.parse_args()
    import os
    root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("corner.py: PDK_ROOT is not set")
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if args.corner not in corners:
        sys.exit(f"corner.py: no corner {args.corner}; there are {', '.join(corners)}")
    sys.stdout.write(header(corners[args.corner], root, args.mismatch))


if __name__ == "__main__":
    main()
