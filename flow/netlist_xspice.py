#!/usr/bin/env python3
"""Write the synthesised phase generator, flattened to Yosys's simple gates, as XSPICE digital primitives.

The long whole-circuit records run the logic this way: the same gate-level netlist, each
sky130_fd_sc_hd cell replaced by its Liberty function, event-driven in ngspice, behind bridges at
the supply levels. Only the power bench needs the cells' transistors.
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = "VDDD VSSD CLK EN TEST NARROW TBUF TSEL0 TSEL1 ROT0 ROT1 ROT2 ROT3 PA PB PRE NAR TBEN SEL0 SEL1 SEL2 SEL3"
GATES = {"$_AND_": "gate_and", "$_OR_": "gate_or", "$_XOR_": "gate_xor", "$_NAND_": "gate_nand", "$_NOR_": "gate_nor",
         "$_XNOR_": "gate_xnor"}

MODELS = """* Gate delays near a sky130_fd_sc_hd cell at typical
.model gate_and d_and(rise_delay=80p fall_delay=80p input_load=1f)
.model gate_or d_or(rise_delay=80p fall_delay=80p input_load=1f)
.model gate_xor d_xor(rise_delay=80p fall_delay=80p input_load=1f)
.model gate_nand d_nand(rise_delay=50p fall_delay=50p input_load=1f)
.model gate_nor d_nor(rise_delay=50p fall_delay=50p input_load=1f)
.model gate_xnor d_xnor(rise_delay=80p fall_delay=80p input_load=1f)
.model gate_not d_inverter(rise_delay=30p fall_delay=30p input_load=1f)
.model gate_buf d_buffer(rise_delay=30p fall_delay=30p input_load=1f)
.model gate_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=30p fall_delay=30p ic=0)
.model gate_high d_pullup(load=1f)
.model gate_low d_pulldown(load=1f)
.model logic_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=200p t_fall=200p)
"""


class NetlistError(Exception):
    pass


def convert(design, top, ports):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name + (str(index) if len(port["bits"]) > 1 else "")
    analog = ports.split()
    if sorted(names.values()) != sorted(analog[2:]):
        raise NetlistError(f"the netlist's ports {sorted(names.values())} are not {analog[2:]}")

    def node(bit):
        if bit in ("0", "1"):
            return f"const{bit}"
        return f"d_{names[bit].lower()}" if bit in names else f"n{bit}"

    lines = [f".subckt {top}_gates {ports}"]
    inputs = [name for name, port in module["ports"].items() if port["direction"] == "input"]
    outputs = [name for name, port in module["ports"].items() if port["direction"] == "output"]
    pins_in = [names[bit] for name in inputs for bit in module["ports"][name]["bits"]]
    pins_out = [names[bit] for name in outputs for bit in module["ports"][name]["bits"]]
    lines.append("* bridges at the supply levels")
    lines.append(f"abridge_in [{' '.join(f'%vd({pin} VSSD)' for pin in pins_in)}] [{' '.join('d_' + pin.lower() for pin in pins_in)}] logic_in")
    lines.append(f"abridge_out [{' '.join('d_' + pin.lower() for pin in pins_out)}] [{' '.join(pins_out)}] logic_out")
    lines.append("aconst0 const0 gate_low")
    lines.append("aconst1 const1 gate_high")
    lines.append("* gates")
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind, pins = cell["type"], {pin: bits[0] for pin, bits in cell["connections"].items()}
        label = f"a{index}"
        if kind in GATES:
            lines.append(f"{label} [{node(pins['A'])} {node(pins['B'])}] {node(pins['Y'])} {GATES[kind]}")
        elif kind == "$_NOT_":
            lines.append(f"{label} {node(pins['A'])} {node(pins['Y'])} gate_not")
        elif kind == "$_BUF_":
            lines.append(f"{label} {node(pins['A'])} {node(pins['Y'])} gate_buf")
        elif kind == "$_MUX_":
            lines.append(f"{label}n {node(pins['S'])} {label}_sn gate_not")
            lines.append(f"{label}a [{node(pins['A'])} {label}_sn] {label}_a gate_and")
            lines.append(f"{label}b [{node(pins['B'])} {node(pins['S'])}] {label}_b gate_and")
            lines.append(f"{label} [{label}_a {label}_b] {node(pins['Y'])} gate_or")
        elif kind in ("$_DFF_PP0_", "$_DFF_PP1_"):
            reset, set_ = (node(pins["R"]), "null") if kind.endswith("0_") else ("null", node(pins["R"]))
            lines.append(f"{label} {node(pins['D'])} {node(pins['C'])} {set_} {reset} {node(pins['Q'])} {label}_nq gate_dff")
        elif kind == "$_DFF_P_":
            lines.append(f"{label} {node(pins['D'])} {node(pins['C'])} null null {node(pins['Q'])} {label}_nq gate_dff")
        else:
            raise NetlistError(f"cell {name} is a {kind}, which has no XSPICE form here")
    lines.append(f".ends {top}_gates")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON of the netlist flattened to simple gates")
    parser.add_argument("--top", default="phasegen")
    parser.add_argument("--ports", default=PORTS)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        design = json.loads(Path(args.json).read_text())
        text = convert(design, args.top, args.ports)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"netlist_xspice.py: {error}")
    Path(args.output).write_text(f"* {args.top} as XSPICE gates, written by flow/netlist_xspice.py from {Path(args.json).name}\n"
                                 + MODELS + text)


if __name__ == "__main__":
    main()
