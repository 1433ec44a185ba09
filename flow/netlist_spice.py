#!/usr/bin/env python3
"""Turn the gate-level Verilog of a synthesised block into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PHASEGEN_PORTS = ("VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 ROT0 ROT1 ROT2 ROT3 "
                  "PA PB PRE NAR TBEN SEL0 SEL1 SEL2 SEL3")
SUPPLY_PINS = {"VPWR": 0, "VPB": 0, "VGND": 1, "VNB": 1}
CELL_PREFIX = "sky130_fd_sc_hd__"
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bit_name(name, index=None):
    """SPICE node name of a Verilog net or bus bit: ROT[2] becomes ROT2."""
    name = name[1:] if name.startswith("\\") else name
    if index is not None:
        name = f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_net(text, where):
    text = text.strip()
    if text == "":
        return None
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", text)
    if not match:
        if re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ_]+", text):
            raise NetlistError(f"{where}: constant {text}; constants must come from tie cells")
        raise NetlistError(f"{where}: cannot map the connection '{text}'")
    return bit_name(match[1], match[2])


def parse_verilog(text, top):
    """Ports (in bits, by direction) and cell instances of module top."""
    text = strip_comments(text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError(f"no module {top}")
    ports = {}
    instances = []
    nets = set()
    origin = {}
    for statement in module[2].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER})", statement)
        if declaration:
            kind, high, low, name = declaration.groups()
            if high is None:
                verilog_bits = [name]
            else:
                step = -1 if int(high) >= int(low) else 1
                verilog_bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
            bits = []
            for verilog_bit in verilog_bits:
                bit = bit_name(name, verilog_bit.partition("[")[2].rstrip("]") or None)
                if origin.setdefault(bit, verilog_bit) != verilog_bit:
                    raise NetlistError(f"{verilog_bit} and {origin[bit]} would both be node {bit}")
                bits.append(bit)
            nets.update(bits)
            if kind != "wire":
                for bit in bits:
                    ports[bit] = kind
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"assign statement '{statement}': the netlist must be made of cells only")
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if not instance:
            raise NetlistError(f"unparsed statement '{statement}'")
        cell, name, body = instance.groups()
        if not cell.startswith(CELL_PREFIX):
            raise NetlistError(f"instance {name}: {cell} is not a {CELL_PREFIX} cell")
        pins = {}
        for part in re.split(r",\s*(?=\.)", body.strip()):
            connection = re.fullmatch(r"\.(\w+)\s*\((.*)\)", part.strip())
            if not connection:
                raise NetlistError(f"instance {name}: unparsed connection '{part}'")
            pins[connection[1]] = parse_net(connection[2], f"instance {name} pin {connection[1]}")
        instances.append((cell, bit_name(name), pins))
    undeclared = {net for _, _, pins in instances for net in pins.values() if net and net not in nets}
    if undeclared:
        raise NetlistError(f"undeclared nets {', '.join(sorted(undeclared))}")
    return ports, instances


def read_kit_cells(path):
    """Port lists and bodies of every .subckt in the kit's cell netlist."""
    cells = {}
    current = None
    lines = []
    for line in Path(path).read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and not line.startswith("*"):
            cells[current]["body"].append(line)
    return cells


def read_directions(path, wanted):
    """Pin directions of the wanted cells, from the Liberty file."""
    text = Path(path).read_text()
    directions = {}
    for cell in wanted:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"{cell} is not in {path}")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        directions[cell] = dict(re.findall(r'\bpin \("(\w+)"\)\s*\{\s*[^{}]*?direction\s*:\s*"?(\w+)"?', block))
    return directions


def value_si(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def ngspice_device(line, cell):
    """One kit device as a subcircuit call of the combined models, sizes in um."""
    words = line.split()
    nodes_end = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if nodes_end is None:
        raise NetlistError(f"{cell}: cannot read the device line '{line}'")
    model = words[nodes_end]
    if not re.search(r"fet|res_generic", model):
        raise NetlistError(f"{cell}: device {model} is not handled")
    name = words[0]
    name = "X" + name[1:] if name[0] in "Mm" else name
    parameters = []
    for word in words[nodes_end + 1:]:
        key, _, value = word.partition("=")
        # The kit writes sizes for .option scale=1e-6 (w=420000u), so the SI value is
        # already in um; a size given in metres is scaled up
        if key.lower() in ("w", "l"):
            size = value_si(value)
            value = f"{size * 1e6 if size < 1e-4 else size:.6g}"
        parameters.append(f"{key}={value}")
    return " ".join([name, *words[1:nodes_end], model, *parameters])


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", nargs="?", default=ROOT / "build/phasegen/phasegen.v")
    parser.add_argument("--top", default="phasegen")
    parser.add_argument("--ports", default=PHASEGEN_PORTS, help="subcircuit ports in order, supplies first")
    parser.add_argument("--output", default=None, help="default build/TOP/TOP.spice")
    parser.add_argument("--cells", default=None, help="ngspice copies of the used kit cells, default build/TOP/sc_cells.spice")
    parser.add_argument("--kit", default=pdk / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--liberty", default=pdk / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    args = parser.parse_args()
    output = Path(args.output or ROOT / f"build/{args.top}/{args.top}.spice")
    cells_output = Path(args.cells or output.parent / "sc_cells.spice")

    try:
        ports, instances = parse_verilog(Path(args.verilog).read_text(), args.top)
        order = args.ports.split()
        supplies, signals = order[:2], order[2:]
        if set(signals) != set(ports) or len(signals) != len(ports):
            raise NetlistError(f"ports {' '.join(sorted(ports))} do not match the subcircuit's {' '.join(signals)}")
        kit = read_kit_cells(args.kit)
        used = sorted({cell for cell, _, _ in instances})
        missing = [cell for cell in used if cell not in kit]
        if missing:
            raise NetlistError(f"no subcircuit for {', '.join(missing)} in {args.kit}")
        directions = read_directions(args.liberty, used)

        lines = [f"* {args.top}: sky130_fd_sc_hd cells from {Path(args.verilog).name}",
                 f".subckt {args.top} {' '.join(order)}"]
        for cell, name, pins in instances:
            nodes = []
            for port in kit[cell]["ports"]:
                if port in SUPPLY_PINS:
                    nodes.append(supplies[SUPPLY_PINS[port]])
                elif pins.get(port):
                    nodes.append(pins[port])
                elif directions[cell].get(port) == "output":
                    nodes.append(f"unconnected_{name}_{port}")
                else:
                    raise NetlistError(f"instance {name}: {cell} pin {port} is not connected")
            unknown = set(pins) - set(kit[cell]["ports"])
            if unknown:
                raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
            lines.append(f"X{name} {' '.join(nodes)} {cell}")
        lines += [".ends", ""]

        cell_lines = ["* sky130_fd_sc_hd cells used by " + args.top + ", as subcircuit calls of the combined models"]
        for cell in used:
            cell_lines.append(f".subckt {cell} {' '.join(kit[cell]['ports'])}")
            cell_lines += [ngspice_device(line, cell) for line in kit[cell]["body"]]
            cell_lines += [".ends", ""]
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_spice.py: {error}")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    cells_output.write_text("\n".join(cell_lines))
    devices = sum(1 for cell, _, _ in instances for line in kit[cell]["body"] if "fet" in line)
    print(f"{output}: {len(instances)} cells, {devices} transistors")


if __name__ == "__main__":
    main()
