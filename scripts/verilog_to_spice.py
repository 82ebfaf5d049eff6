#!/usr/bin/env python3
"""Convert a flat gate-level Verilog netlist from Yosys into a SPICE subcircuit of
sky130_fd_sc_hd cells, with the pin order of the kit's own subcircuits."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")


class ConversionError(Exception):
    pass


def default_cell_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read cell library {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
        pins = [word for word in match.group(2).split() if "=" not in word]
        cells[match.group(1)] = pins
    if not cells:
        raise ConversionError(f"no .subckt found in cell library {path}")
    return cells


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=\#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise ConversionError(f"{source}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind not in ("space", "comment", "attribute"):
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment", "attribute") else 0
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


def constant_bits(text, source, line):
    """Bits of a sized constant, most significant first, as '0' and '1'."""
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-F_]+)", text)
    if not match:
        raise ConversionError(f"{source}:{line}: unsupported constant {text}")
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    value = int(match.group(3).replace("_", ""), base)
    return [str((value >> bit) & 1) for bit in range(width - 1, -1, -1)]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokenize(text, source)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def fail(self, message):
        raise ConversionError(f"{self.source}:{self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            self.fail(f"expected {wanted}, found '{token[1] or 'end of file'}'")
        self.index += 1
        return token

    def modules(self):
        modules = []
        while self.peek()[0] != "end":
            if self.peek()[1] != "module":
                self.fail(f"expected module, found '{self.peek()[1]}'")
            modules.append(self.module())
        if not modules:
            self.fail("no module found")
        return modules

    def module(self):
        self.take("module")
        module = Module(self.take(kind="name")[1])
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module.ports.append(self.take(kind="name")[1])
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            keyword = self.peek()[1]
            if self.peek()[0] == "end":
                self.fail("missing endmodule")
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif keyword == "assign":
                self.assignment(module)
            elif self.peek()[0] == "name":
                self.instance(module)
            else:
                self.fail(f"unexpected '{keyword}'")
        self.take("endmodule")
        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        _, keyword, line = self.take()
        bounds = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take(kind="number")[1])
            self.take(":")
            lsb = int(self.take(kind="number")[1])
            self.take("]")
            bounds = (msb, lsb)
        while True:
            name = self.take(kind="name")[1]
            if name in module.ranges and module.ranges[name] != bounds:
                raise ConversionError(f"{self.source}:{line}: {name} declared with two ranges")
            module.ranges[name] = bounds
            if keyword != "wire":
                module.directions[name] = keyword
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def assignment(self, module):
        line = self.take("assign")[2]
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        module.assigns.append((left, right, line))

    def instance(self, module):
        cell, line = self.take(kind="name")[1:]
        if self.peek()[1] == "#":
            self.fail(f"parameters on instance of {cell} are not supported")
        name = self.take(kind="name")[1]
        self.take("(")
        connections = {}
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                self.fail(f"instance {name}: only named pin connections are supported")
            self.take(".")
            pin = self.take(kind="name")[1]
            if pin in connections:
                self.fail(f"instance {name}: pin {pin} connected twice")
            self.take("(")
            connections[pin] = None if self.peek()[1] == ")" else self.expression()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, connections, line))

    def expression(self):
        """A net expression as a list of parts, most significant first."""
        kind, value, line = self.peek()
        if kind == "constant":
            self.take()
            return [("constant", bit) for bit in constant_bits(value, self.source, line)]
        if kind == "name":
            self.take()
            if self.peek()[1] != "[":
                return [("net", value, None, line)]
            self.take("[")
            msb = int(self.take(kind="number")[1])
            if self.peek()[1] == ":":
                self.take(":")
                lsb = int(self.take(kind="number")[1])
                self.take("]")
                step = -1 if msb >= lsb else 1
                return [("net", value, bit, line) for bit in range(msb, lsb + step, step)]
            self.take("]")
            return [("net", value, msb, line)]
        if value == "{":
            self.take("{")
            if self.peek()[0] == "number":
                count = int(self.take()[1])
                self.take("{")
                parts = self.expression_list()
                self.take("}")
                self.take("}")
                return parts * count
            parts = self.expression_list()
            self.take("}")
            return parts
        self.fail(f"cannot parse net expression at '{value or 'end of file'}'")

    def expression_list(self):
        parts = list(self.expression())
        while self.peek()[1] == ",":
            self.take(",")
            parts.extend(self.expression())
        return parts


# nets

class Nets:
    """Union-find over net bits, with constants as two fixed members."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bits_of(module, part, source):
    """Keys of the bits that a parsed part refers to."""
    if part[0] == "constant":
        return [("constant", part[1])]
    _, name, bit, line = part
    if name not in module.ranges:
        raise ConversionError(f"{source}:{line}: {name} is not declared")
    bounds = module.ranges[name]
    if bounds is None:
        if bit is not None:
            raise ConversionError(f"{source}:{line}: {name} is not a vector")
        return [(name, None)]
    msb, lsb = bounds
    if bit is None:
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]
    if not min(msb, lsb) <= bit <= max(msb, lsb):
        raise ConversionError(f"{source}:{line}: {name}[{bit}] is out of range")
    return [(name, bit)]


def expand(module, parts, source):
    keys = []
    for part in parts:
        keys.extend(bits_of(module, part, source))
    return keys


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if name[:1].isalpha() or name[:1] == "_" else "n" + name


def port_bits(module, port):
    bounds = module.ranges[port]
    if bounds is None:
        return [((port, None), port)]
    msb, lsb = bounds
    return [((port, index), f"{port}_{index}") for index in range(min(msb, lsb), max(msb, lsb) + 1)]


def convert(text, cells, source="netlist", top=None):
    modules = Parser(text, source).modules()
    names = {module.name: module for module in modules}
    if top is None:
        if len(modules) != 1:
            raise ConversionError(f"{source}: {len(modules)} modules found, name one with --top")
        module = modules[0]
    elif top in names:
        module = names[top]
    else:
        raise ConversionError(f"{source}: module {top} not found")

    nets = Nets()
    for left, right, line in module.assigns:
        left_bits = expand(module, left, source)
        right_bits = expand(module, right, source)
        if len(left_bits) != len(right_bits):
            raise ConversionError(f"{source}:{line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        if any(key[0] == "constant" for key in left_bits):
            raise ConversionError(f"{source}:{line}: constant on the left of an assign")
        for left_key, right_key in zip(left_bits, right_bits):
            nets.join(left_key, right_key)

    # port bits name their nets, constants become the supplies
    port_names = {}
    for port in module.ports:
        for key, name in port_bits(module, port):
            port_names[key] = name
    if any(name in SUPPLIES for name in port_names.values()):
        raise ConversionError(f"{source}: a port is named vdd or vss, which the subcircuit adds itself")
    group_names = {}
    for key, name in port_names.items():
        root = nets.find(key)
        if root in group_names:
            raise ConversionError(f"{source}: ports {group_names[root]} and {name} are one net; "
                                  "a buffer is needed between them")
        group_names[root] = name
    for bit, supply in (("0", "vss"), ("1", "vdd")):
        root = nets.find(("constant", bit))
        if root in group_names:
            raise ConversionError(f"{source}: port {group_names[root]} is tied to a constant; "
                                  "a tie cell is needed")
        group_names[root] = supply

    used = set(group_names.values())
    groups = {}
    for key in list(nets.parent):
        groups.setdefault(nets.find(key), []).append(key)

    def node(key):
        root = nets.find(key)
        if root not in group_names:
            members = groups.get(root, [key])
            members.sort(key=lambda member: (member[0].startswith("_"), len(member[0]),
                                             member[0], member[1] if member[1] is not None else -1))
            name, bit = members[0]
            base = spice_name(name if bit is None else f"{name}_{bit}")
            candidate, suffix = base, 1
            while candidate in used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used.add(candidate)
            group_names[root] = candidate
        return group_names[root]

    # cells
    drivers = {}
    loads = {}
    lines = []
    instance_names = set()
    for root_key, name in list(port_names.items()):
        if module.directions[root_key[0]] in ("input", "inout"):
            drivers.setdefault(node(root_key), []).append(f"input {name}")
    for cell, name, connections, line in module.instances:
        if cell in names:
            raise ConversionError(f"{source}:{line}: {name} is an instance of module {cell}; "
                                  "flatten the netlist first")
        if cell not in cells:
            raise ConversionError(f"{source}:{line}: cell {cell} of {name} is not in the cell library")
        pins = cells[cell]
        for pin in connections:
            if pin not in pins:
                raise ConversionError(f"{source}:{line}: {cell} has no pin {pin}")
            if pin in POWER_PINS:
                raise ConversionError(f"{source}:{line}: {name} connects power pin {pin}; "
                                      "power pins are added by this script")
        last_power = max((pins.index(pin) for pin in POWER_PINS if pin in pins), default=-1)
        instance = "X" + spice_name(name)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)
        nodes = []
        for position, pin in enumerate(pins):
            is_output = position > last_power
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            parts = connections.get(pin)
            if parts is None:
                if not is_output:
                    raise ConversionError(f"{source}:{line}: input {pin} of {name} is not connected")
                floating = f"{instance}_{pin}_unconnected"
                used.add(floating)
                nodes.append(floating)
                continue
            keys = expand(module, parts, source)
            if len(keys) != 1:
                raise ConversionError(f"{source}:{line}: pin {pin} of {name} gets {len(keys)} bits")
            net = node(keys[0])
            if is_output:
                if net in SUPPLIES:
                    raise ConversionError(f"{source}:{line}: output {pin} of {name} drives a constant")
                drivers.setdefault(net, []).append(f"{name}.{pin}")
            else:
                loads.setdefault(net, []).append(f"{name}.{pin}")
            nodes.append(net)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # every load and output port needs exactly one driver
    for net, names_driving in drivers.items():
        if len(names_driving) > 1:
            raise ConversionError(f"{source}: net {net} has several drivers: {', '.join(names_driving)}")
    for net, pins_loading in loads.items():
        if net not in SUPPLIES and net not in drivers:
            raise ConversionError(f"{source}: net {net} has no driver (read by {pins_loading[0]})")
    for key, name in port_names.items():
        if module.directions[key[0]] == "output" and node(key) not in drivers:
            raise ConversionError(f"{source}: output {name} has no driver")

    header = [name for port in module.ports for _, name in port_bits(module, port)] + list(SUPPLIES)
    return header, lines, module.name


def wrap(words, first, width=90):
    rows = [first]
    for word in words:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+")
        rows[-1] += " " + word
    return rows


def render(header, lines, name, source):
    script = "scripts/verilog_to_spice.py"
    output = [f"* Generated by {script} from {source}, do not edit"]
    output.append("")
    output.extend(wrap(header, f".subckt {name}"))
    output.extend(lines)
    output.append(f".ends {name}")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog from Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--cells", default=default_cell_library(),
                        help="kit SPICE library that gives the pin order")
    parser.add_argument("--top", help="module to convert when the file holds several")
    arguments = parser.parse_args(argv)
    try:
        try:
            with open(arguments.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read {arguments.verilog}: {error.strerror}")
        cells = read_cell_pins(arguments.cells)
        header, lines, name = convert(text, cells, arguments.verilog, arguments.top)
        result = render(header, lines, name, arguments.verilog)
    except ConversionError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(os.path.abspath(arguments.spice))
    os.makedirs(folder, exist_ok=True)
    temporary = arguments.spice + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(result)
    os.replace(temporary, arguments.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
