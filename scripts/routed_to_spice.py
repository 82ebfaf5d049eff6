#!/usr/bin/env python3
"""Turn the routed sequencer's CDL from OpenROAD into a SPICE subcircuit with the ports in
the RTL's order, and add each net's routed wire capacitance from the SPEF as a capacitor to vss."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verilog_to_spice import ConversionError, Parser, port_bits, spice_name, wrap  # noqa: E402

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read {path}: {error.strerror}")


def unescape(name):
    return name.replace("\\", "")


def rtl_ports(verilog, top):
    """Port bits in the RTL's order, as (bus name as the layout writes it, SPICE name)."""
    modules = {module.name: module for module in Parser(read_text(verilog), verilog).modules()}
    if top not in modules:
        raise ConversionError(f"{verilog}: module {top} not found")
    module = modules[top]
    ports = []
    for port in module.ports:
        for (name, bit), spice in port_bits(module, port):
            ports.append((name if bit is None else f"{name}[{bit}]", spice))
    return ports


def read_cdl(path):
    """Subcircuit name, port list and instances (name, nodes, master) of a write_cdl netlist."""
    text = re.sub(r"\n\+", " ", read_text(path))
    name, ports, instances = None, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if name is not None:
                raise ConversionError(f"{path}: more than one .SUBCKT")
            name, ports = words[1], [unescape(word) for word in words[2:]]
        elif keyword == ".ENDS":
            continue
        elif keyword.startswith("X"):
            if len(words) < 3:
                raise ConversionError(f"{path}: short instance line '{line}'")
            instances.append((unescape(words[0][1:]), [unescape(word) for word in words[1:-1]], words[-1]))
        else:
            raise ConversionError(f"{path}: unexpected line '{line}'")
    if name is None:
        raise ConversionError(f"{path}: no .SUBCKT found")
    if not instances:
        raise ConversionError(f"{path}: no instance found")
    return name, ports, instances


def read_spef(path):
    """Total capacitance of each net in farads, by the net's unescaped name."""
    text = read_text(path)
    scale = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not scale:
        raise ConversionError(f"{path}: no *C_UNIT line")
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
    if scale.group(2).upper() not in units:
        raise ConversionError(f"{path}: unknown capacitance unit {scale.group(2)}")
    unit = float(scale.group(1)) * units[scale.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z])", text, re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]

    capacitance = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        net = unescape(names.get(match.group(1), match.group(1)))
        capacitance[net] = capacitance.get(net, 0.0) + float(match.group(2)) * unit
    if not capacitance:
        raise ConversionError(f"{path}: no *D_NET found")
    return capacitance


def convert(cdl, spef, verilog):
    name, cdl_ports, instances = read_cdl(cdl)
    ports = rtl_ports(verilog, name)

    nodes = dict(SUPPLIES)
    for layout_name, spice in ports:
        if layout_name not in cdl_ports:
            raise ConversionError(f"{cdl}: port {layout_name} of the RTL is missing")
        nodes[layout_name] = spice
    extra = sorted(set(cdl_ports) - set(nodes))
    if extra:
        raise ConversionError(f"{cdl}: ports {', '.join(extra)} are not in the RTL")

    used = set(nodes.values())

    def node(net):
        if net not in nodes:
            candidate = base = spice_name(net)
            suffix = 1
            while candidate in used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used.add(candidate)
            nodes[net] = candidate
        return nodes[net]

    lines = []
    names = set()
    for instance, pins, master in instances:
        label = "X" + spice_name(instance)
        while label in names:
            label += "_"
        names.add(label)
        lines.append(" ".join([label] + [node(pin) for pin in pins] + [master]))

    capacitors = []
    for net, farads in sorted(read_spef(spef).items(), key=lambda item: nodes.get(item[0], item[0])):
        if net not in nodes:
            raise ConversionError(f"{spef}: net {net} is not in {cdl}")
        if nodes[net] in ("vdd", "vss") or farads <= 0:
            continue
        capacitors.append(f"cwire_{nodes[net]} {nodes[net]} vss {farads * 1e15:.4g}f")

    header = [spice for _, spice in ports] + ["vdd", "vss"]
    return name, header, lines, capacitors


def render(name, header, lines, capacitors, cdl, spef):
    output = [f"* Generated by scripts/routed_to_spice.py from {cdl} and {spef}, do not edit", ""]
    output.extend(wrap(header, f".subckt {name}"))
    output.extend(lines)
    output.append("")
    output.append("* routed wire capacitance, one capacitor a net")
    output.extend(capacitors)
    output.append(f".ends {name}")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="routed netlist from OpenROAD's write_cdl")
    parser.add_argument("spef", help="parasitics of the same layout")
    parser.add_argument("verilog", help="netlist whose module header gives the port order")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    arguments = parser.parse_args(argv)
    try:
        name, header, lines, capacitors = convert(arguments.cdl, arguments.spef, arguments.verilog)
        result = render(name, header, lines, capacitors, arguments.cdl, arguments.spef)
    except ConversionError as error:
        print(f"routed_to_spice: error: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(arguments.spice)), exist_ok=True)
    temporary = arguments.spice + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(result)
    os.replace(temporary, arguments.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
