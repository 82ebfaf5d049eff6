"""Kit devices of a SPICE deck, with their terminals as flat ngspice node names."""

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple


KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
GROUND = {"0", "gnd"}


def lines_of(path, seen=(), title=True):
    """Logical lines of a file and the files it includes, without comments or control blocks."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    raw = path.read_text(errors="replace").split("\n")
    if title and not seen:
        raw = raw[1:]
    # xschem comments out its top cell's .subckt and .ends lines
    raw = [re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", line) for line in raw]
    raw = [re.sub(r"^\*\+", "+", line) for line in raw]
    joined = []
    for line in raw:
        line = re.sub(r"\s\$.*|;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    inside_control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            inside_control = True
        elif word == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif word.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if KIT_DEVICE.search(name) or "/libs.tech/" in name or "/libs.ref/" in name:
                continue
            if target in seen:
                continue
            yield from lines_of(target, (*seen, path))
        else:
            yield line


def _words(line):
    words = re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S)+""", line)
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def read(path, cells=()):
    """(subcircuits, top lines) where subcircuits maps a lower-case name to (ports, lines).

    cells are more files of subcircuits, such as netlisted leaf cells that the deck does not include.
    """
    subcircuits, top, stack = {}, [], []
    every = [*lines_of(path)] + [line for cell in cells for line in lines_of(cell, title=False)]
    for line in every:
        first = line.split()[0].lower()
        if first == ".subckt":
            words = _words(line)
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            stack.append((words[1].lower(), [word.lower() for word in words[2:]], []))
        elif first == ".ends":
            if not stack:
                raise NetlistError(f"{path}: .ends without .subckt")
            name, ports, body = stack.pop()
            subcircuits[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1][0]} has no .ends")
    return subcircuits, top


def devices(path, pattern=KIT_DEVICE, cells=()):
    """Every kit device instance whose model matches, with flat node names."""
    subcircuits, top = read(path, cells)
    found = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest too deep under {prefix}")
        for line in lines:
            if line[0] in ".":
                continue
            words = _words(line)
            if line[0].lower() != "x" or len(words) < 3:
                continue
            name, nodes, model = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
            flat = tuple(node if node in GROUND else mapping.get(node, prefix + node) for node in nodes)
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{prefix}{name}: {len(flat)} nodes for the {len(ports)} ports of {model}")
                walk(body, f"{prefix}{name}.", dict(zip(ports, flat)), depth + 1)
            elif KIT_DEVICE.fullmatch(model):
                if pattern.search(model):
                    found.append(Device(prefix + name, model, flat))
            else:
                raise NetlistError(f"{prefix}{name} uses {model}, which is neither defined nor a kit device")

    walk(top, "", {}, 0)
    return found
