#!/usr/bin/env python3
"""Defines that name the registers' own nets behind ROT, PA and PB of a gate-level phase generator,
for the testbench's upsets: python3 flow/upset_nets.py NETLIST --output FILE"""

import argparse
import re
import sys
from pathlib import Path

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = re.compile(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?")
BUFFERS = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|dlygate4sd[0-9]|dlymetal6s[0-9]s)_[0-9]+")
REGISTERS = re.compile(r"sky130_fd_sc_hd__(df|sdf|edf)[a-z]*_[0-9]+")
REGISTER_OUTPUTS = ("Q", "Q_N")
TARGETS = {"UPSET_ROT": ["ROT[3]", "ROT[2]", "ROT[1]", "ROT[0]"], "UPSET_PA": ["PA"], "UPSET_PB": ["PB"]}


class NetlistError(Exception):
    pass


def bit(text, where):
    """A net or bus bit as Verilog names it, escaped names with their closing space."""
    match = BIT.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the connection '{text.strip()}'")
    name, index = match.groups()
    if name.startswith("\\"):
        name += " "
    return name if index is None else f"{name}[{index}]"


def instances(text, top="phasegen"):
    """[(cell, instance, {pin: net})] of module top, which must hold cells only."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    module = re.search(rf"\bmodule\s+{top}\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError(f"no module {top}")
    found = []
    for statement in module[1].split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"'{statement}': the netlist must be made of cells only")
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if not instance:
            raise NetlistError(f"unparsed statement '{statement}'")
        cell, name, body = instance.groups()
        pins = {}
        for part in re.split(r",\s*(?=\.)", body.strip()):
            connection = re.fullmatch(r"\.(\w+)\s*\((.*)\)", part.strip())
            if not connection:
                raise NetlistError(f"instance {name}: unparsed connection '{part.strip()}'")
            if connection[2].strip():
                pins[connection[1]] = bit(connection[2], f"instance {name} pin {connection[1]}")
        found.append((cell, name, pins))
    return found


def register_net(port, cells):
    """The net of the register behind an output, through any buffers that the flow put in front."""
    drivers = {}
    for cell, name, pins in cells:
        outputs = ["X"] if BUFFERS.fullmatch(cell) else REGISTER_OUTPUTS if REGISTERS.fullmatch(cell) else []
        for pin in outputs:
            if pin in pins:
                drivers.setdefault(pins[pin], []).append((cell, name, pins))
    net, seen = port, []
    while True:
        driving = drivers.get(net, [])
        if len(driving) > 1:
            raise NetlistError(f"{net} has {len(driving)} drivers")
        if not driving:
            raise NetlistError(f"{port} is not driven by a register through buffers alone (stopped at {net.strip()})")
        cell, name, pins = driving[0]
        if REGISTERS.fullmatch(cell):
            return net
        if name in seen:
            raise NetlistError(f"buffers in a loop behind {port}")
        seen.append(name)
        if "A" not in pins:
            raise NetlistError(f"buffer {name} has no input")
        net = pins["A"]


def defines(text):
    cells = instances(text)
    lines = []
    for macro, ports in TARGETS.items():
        nets = [f"dut.{register_net(port, cells)}" for port in ports]
        lines.append(f"`define {macro} {nets[0] if len(nets) == 1 else '{' + ', '.join(nets) + '}'}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        text = defines(path.read_text())
    except NetlistError as error:
        print(f"upset_nets.py: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
