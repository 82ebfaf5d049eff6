"""ngspice raw files, binary or ASCII, real or complex."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name} in plot '{self.name}'")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    def voltage(self, node):
        """The voltage of a node, with ground as zeros."""
        node = node.lower()
        if node in ("0", "gnd"):
            return np.zeros_like(self.scale.real)
        return self[f"v({node})"]

    @property
    def scale(self):
        return self.data[self.names[0]]


def read(path):
    """Every plot in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path} does not exist")
    blob = path.read_bytes()
    plots, at = [], 0
    while at < len(blob):
        plot, at = _plot(blob, at, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def last(path):
    return read(path)[-1]


def _plot(blob, at, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise RawFileError(f"{path}: header cut off")
        line = blob[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", at)
                words = blob[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    complex_data = "complex" in header.get("flags", "").lower()
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} announced")
    width = 2 if complex_data else 1
    if key == "binary":
        size = points * count * width * 8
        if at + size > len(blob):
            raise RawFileError(f"{path}: data cut off ({len(blob) - at} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=at).reshape(points, count * width)
        at += size
    else:
        values, at = _ascii(blob, at, points, count, complex_data, path)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    data = {name: values[:, k].copy() for k, name in enumerate(names)}
    return Plot(header.get("plotname", ""), names, data), at


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}'") from None


def _ascii(blob, at, points, count, complex_data, path):
    words = []
    text = blob[at:].decode("latin-1")
    lines = text.split("\n")
    used = 0
    needed = points * count
    for line in lines:
        used += len(line) + 1
        parts = line.split()
        if not parts:
            if len(words) >= needed:
                break
            continue
        if parts[0].isdigit() and len(parts) > 1:
            parts = parts[1:]
        words += parts
        if len(words) >= needed:
            break
    if len(words) < needed:
        raise RawFileError(f"{path}: data cut off ({len(words)} of {needed} values)")
    try:
        numbers = [complex(*map(float, word.split(","))) if complex_data else float(word) for word in words[:needed]]
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    array = np.array(numbers).reshape(points, count)
    if complex_data:
        array = np.stack([array.real, array.imag], axis=2).reshape(points, 2 * count)
    return array, at + used
