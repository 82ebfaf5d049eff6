"""Gate-source and drain-source stress of kit devices over a time window."""

import re
from dataclasses import dataclass

import numpy as np

FIVE_VOLT = re.compile(r"sky130_fd_pr__(esd_)?[np]fet_g5v0d1[06]v[05]$", re.I)
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
GATE_LIMIT = 5.5
DRAIN_LIMIT = 10.5


@dataclass
class Stress:
    device: str
    vgs: float
    vgs_time: float
    vds: float
    vds_time: float
    terminals: tuple = ()

    @property
    def ratio(self):
        return max(self.vgs / GATE_LIMIT, self.vds / DRAIN_LIMIT)


def gate_source(model, drain, gate, source):
    """Gate to the lower terminal for NMOS, the higher terminal to the gate for PMOS; positive when on."""
    if re.search(r"__(esd_)?nfet", model, re.I):
        return gate - np.minimum(drain, source)
    return np.maximum(drain, source) - gate


def _peak(values, time):
    index = int(np.argmax(values))
    return float(values[index]), float(time[index])


def five_volt(devices, plot, start, stop):
    """Stress of every 5 V device in [start, stop], most stressed first."""
    time = plot.scale.real
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no time point between {start:g} and {stop:g} s")
    found = []
    for device in devices:
        if not FIVE_VOLT.search(device.model):
            continue
        drain, gate, source = (plot.voltage(node)[inside].real for node in device.nodes[:3])
        vgs, vgs_time = _peak(np.abs(gate_source(device.model, drain, gate, source)), time[inside])
        vds, vds_time = _peak(np.abs(drain - source), time[inside])
        found.append(Stress(device.path, vgs, vgs_time, vds, vds_time, tuple(device.nodes[:3])))
    if not found:
        raise ValueError("the netlist holds no 5 V device")
    return sorted(found, key=lambda item: item.ratio, reverse=True)


def low_voltage(devices, plot, start, stop):
    """(largest voltage between any two terminals of a 1.8 V device, its device, its time)."""
    time = plot.scale.real
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no time point between {start:g} and {stop:g} s")
    worst = (-1.0, "", 0.0)
    for device in devices:
        if not LOW_VOLTAGE.search(device.model):
            continue
        waves = np.array([plot.voltage(node)[inside].real for node in device.nodes[:4]])
        spread = waves.max(axis=0) - waves.min(axis=0)
        value, when = _peak(spread, time[inside])
        if value > worst[0]:
            worst = (value, device.path, when)
    if worst[0] < 0:
        raise ValueError("the netlist holds no 1.8 V device")
    return worst
