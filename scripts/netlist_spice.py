"""Write a gate-level Verilog netlist of kit cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


def cell_ports(spice_text):
    """{cell: [ports]} from the .subckt lines of a SPICE library."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_name(verilog_net):
    net = verilog_net.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]", r"_\1", net).replace(".", "_")


def parse_module(verilog_text):
    """The module's name, its ports in order, its constant assignments and its instances."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog_text, flags=re.S)
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise ValueError("no module header")
    name, ports = header[1], [net_name(port) for port in header[2].split(",") if port.strip()]
    body = text[header.end():text.index("endmodule")]
    assigns = re.findall(r"\bassign\s+(\\?\S+(?:\s*\[\d+\])?)\s*=\s*(\\?\S+(?:\s*\[\d+\])?)\s*;", body)
    instances = []
    for match in re.finditer(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3])}
        instances.append((match[1], net_name(match[2]), pins))
    return name, ports, assigns, instances


def to_spice(verilog_text, library_ports):
    name, ports, assigns, instances = parse_module(verilog_text)
    if assigns:
        raise ValueError(f"direct assignments are not mapped to cells: {assigns}")
    lines = [f".subckt {name} {' '.join(ports + list(SUPPLIES))}"]
    for cell, instance, pins in instances:
        if cell not in library_ports:
            raise ValueError(f"{cell} is not in the kit's SPICE library")
        order = [port for port in library_ports[cell] if port not in SUPPLIES]
        if set(order) != set(pins):
            raise ValueError(f"{instance} ({cell}) connects {sorted(pins)}, the cell has {sorted(order)}")
        lines.append(f"x{instance.strip('_$')} {' '.join(pins[port] for port in order)} {' '.join(SUPPLIES)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    args = parser.parse_args(argv)
    library = Path(os.environ["PDK_ROOT"], KIT_SPICE)
    text = to_spice(Path(args.verilog).read_text(), cell_ports(library.read_text()))
    Path(args.spice).write_text(f"* written by scripts/netlist_spice.py from {args.verilog}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
