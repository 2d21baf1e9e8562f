"""Write a Yosys JSON netlist of generic gates as an XSPICE digital subcircuit."""

import argparse
import json
import sys
from pathlib import Path

# yosys cell: (xspice model, input pins, with an inverted second input)
GATES = {
    "$_NOT_": ("d_inverter", ["A"], False),
    "$_BUF_": ("d_buffer", ["A"], False),
    "$_AND_": ("d_and", ["A", "B"], False),
    "$_NAND_": ("d_nand", ["A", "B"], False),
    "$_OR_": ("d_or", ["A", "B"], False),
    "$_NOR_": ("d_nor", ["A", "B"], False),
    "$_XOR_": ("d_xor", ["A", "B"], False),
    "$_XNOR_": ("d_xnor", ["A", "B"], False),
    "$_ANDNOT_": ("d_and", ["A", "B"], True),
    "$_ORNOT_": ("d_or", ["A", "B"], True),
}
GATE_DELAYS = "rise_delay=100p fall_delay=100p"

# Flip-flops start at one, the state that releases the blanking earliest, because
# kit flip-flops power up in any state and only the resets may hold them.
DELAYS = {
    "d_dff": "clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=1",
    "d_pullup": "",
    "d_pulldown": "",
}


class NetlistError(Exception):
    pass


def net_names(module):
    """{bit: name}, public names first, so that probes read like the RTL."""
    names = {}
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                clean = name.lstrip("\\").replace("$", "_").replace(":", "_").replace(".", "_").replace("[", "_").replace("]", "")
                names[bit] = clean if len(bits) == 1 else f"{clean}_{index}"
    return names


def to_xspice(netlist, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist (it holds {', '.join(modules) or 'none'})")
    module = modules[top]
    names = net_names(module)
    ties = set()

    def node(bit):
        if bit in ("0", "1"):
            ties.add(bit)
            return f"tie{bit}"
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is {len(port['bits'])} bits wide; split the ports first")
        ports.append(node(port["bits"][0]))

    lines, models = [], set()
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind, pins = cell["type"], cell["connections"]
        if kind in GATES:
            model, inputs, invert_second = GATES[kind]
            nodes = [node(pins[pin][0]) for pin in inputs]
            if invert_second:
                nodes[1] = "~" + nodes[1]
            inputs_text = " ".join(nodes) if len(nodes) == 1 else f"[{' '.join(nodes)}]"
            lines.append(f"a{index} {inputs_text} {node(pins['Y'][0])} x{model}")
            models.add(model)
        elif kind == "$_DFF_PN0_":
            lines.append(f"a{index} {node(pins['D'][0])} {node(pins['C'][0])} NULL ~{node(pins['R'][0])} {node(pins['Q'][0])} NULL xd_dff")
            models.add("d_dff")
        else:
            raise NetlistError(f"cell {cell_name} is a {kind}, which has no XSPICE model here")

    text = [f".subckt {top} {' '.join(ports)}"]
    for level in sorted(ties):
        text.append(f"atie{level} tie{level} x{'d_pullup' if level == '1' else 'd_pulldown'}")
        models.add("d_pullup" if level == "1" else "d_pulldown")
    text += lines
    for model in sorted(models):
        text.append(f".model x{model} {model} {DELAYS.get(model, GATE_DELAYS)}".rstrip())
    text.append(f".ends {top}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        netlist = json.loads(Path(args.json).read_text())
        text = to_xspice(netlist, args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_xspice: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(f"* written by scripts/netlist_xspice.py from {args.json}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
