import numpy as np
import pytest

from arkos import netlist, stress
from arkos.rawfile import Plot


def plot_of(time, **nodes):
    data = {"time": np.asarray(time, dtype=float)} | {f"v({name})": np.asarray(value, dtype=float) for name, value in nodes.items()}
    return Plot("Transient Analysis", list(data), data)


NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


def test_nmos_gate_to_lower_terminal():
    time = np.linspace(0, 10e-9, 11)
    gate = np.where(time > 5e-9, 9.0, 0.0)
    plot = plot_of(time, d=np.full(11, 4.5), g=gate, s=np.full(11, 4.0))
    found = stress.five_volt([netlist.Device("xa", NMOS, ("d", "g", "s", "0"))], plot, 0, 10e-9)
    assert found[0].vgs == pytest.approx(5.0)
    assert found[0].vgs_time == pytest.approx(6e-9)
    assert found[0].vds == pytest.approx(0.5)


def test_pmos_higher_terminal_to_gate():
    time = np.linspace(0, 1e-9, 3)
    plot = plot_of(time, d=[9.0, 9.0, 9.0], g=[9.0, 3.5, 9.0], s=[5.0, 5.0, 5.0])
    found = stress.five_volt([netlist.Device("xp", PMOS, ("d", "g", "s", "d"))], plot, 0, 1e-9)
    assert found[0].vgs == pytest.approx(5.5)
    assert found[0].vds == pytest.approx(4.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_first_in_either_order(order):
    time = np.linspace(0, 1e-9, 3)
    plot = plot_of(time, g1=[0, 5.2, 0], g2=[0, 4.0, 0], s=[0, 0, 0], d=[1, 1, 1])
    devices = [netlist.Device("xlow", NMOS, ("d", "g2", "s", "0")), netlist.Device("xhigh", NMOS, ("d", "g1", "s", "0"))]
    found = stress.five_volt([devices[k] for k in order], plot, 0, 1e-9)
    assert [item.device for item in found] == ["xhigh", "xlow"]


def test_window_excludes_later_stress():
    time = np.linspace(0, 10e-9, 11)
    plot = plot_of(time, g=np.where(time > 8e-9, 7.0, 3.0), s=np.zeros(11), d=np.zeros(11))
    found = stress.five_volt([netlist.Device("xa", NMOS, ("d", "g", "s", "0"))], plot, 0, 5e-9)
    assert found[0].vgs == pytest.approx(3.0)


def test_low_voltage_spread_over_all_terminals():
    time = np.linspace(0, 1e-9, 3)
    plot = plot_of(time, a=[0.9, 2.3, 0.9], b=[0.9, 0.9, 0.9])
    devices = [netlist.Device("xm", "sky130_fd_pr__nfet_01v8", ("a", "b", "b", "0")),
               netlist.Device("xn", "sky130_fd_pr__nfet_01v8_lvt", ("b", "b", "b", "0"))]
    value, device, when = stress.low_voltage(devices, plot, 0, 1e-9)
    assert value == pytest.approx(2.3)
    assert device == "xm"


def test_no_device_or_empty_window_fails():
    plot = plot_of([0, 1e-9], a=[0, 1])
    with pytest.raises(ValueError):
        stress.five_volt([netlist.Device("xm", "sky130_fd_pr__nfet_01v8", ("a", "a", "a", "0"))], plot, 0, 1e-9)
    with pytest.raises(ValueError):
        stress.five_volt([netlist.Device("xa", NMOS, ("a", "a", "a", "0"))], plot, 2e-9, 3e-9)
