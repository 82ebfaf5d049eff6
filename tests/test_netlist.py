import pytest

from arkos import netlist
from conftest import CASES


def test_devices_get_flat_node_names():
    found = {device.path: device for device in netlist.devices(CASES / "stress_deck.sp")}
    assert set(found) == {f"xtop.{side}.{name}" for side in ("xleft", "xright") for name in ("xm1", "xm2", "xm3")}
    assert found["xtop.xleft.xm1"].nodes == ("in", "gate", "xtop.xleft.mid", "0")
    assert found["xtop.xright.xm2"].nodes == ("xtop.xright.mid", "gate", "0", "vdd")
    assert found["xtop.xleft.xm2"].nodes[2] == "out"
    assert found["xtop.xright.xm3"].model == "sky130_fd_pr__nfet_01v8"


def test_unterminated_subcircuit_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("* bad\n.subckt cell a b\nxm1 a b a b sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(tmp_path / "bad.sp")


def test_unknown_subcircuit_and_port_count_fail(tmp_path):
    (tmp_path / "a.sp").write_text("* a\nx1 a b mystery\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(tmp_path / "a.sp")
    (tmp_path / "b.sp").write_text("* b\n.subckt cell a b\n.ends\nx1 a cell\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(tmp_path / "b.sp")


def test_include_is_read_and_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cell a\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8\n.ends\n")
    (tmp_path / "run.sp").write_text("* run\n.include cells.spice\nx1 n cell\n")
    assert [device.nodes for device in netlist.devices(tmp_path / "run.sp")] == [("n", "n", "0", "0")]
    (tmp_path / "bad.sp").write_text("* run\n.include nothing.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(tmp_path / "bad.sp")


def test_xschem_top_cell_and_extra_cell_files(tmp_path):
    (tmp_path / "leaf.spice").write_text("** sch_path: leaf.sch\n**.subckt leaf a\n*+ b\nXM1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1\n**.ends\n.end\n")
    (tmp_path / "top.spice").write_text("* top\nx1 n1 n2 leaf\n")
    found = netlist.devices(tmp_path / "top.spice", cells=[tmp_path / "leaf.spice"])
    assert [(device.path, device.nodes) for device in found] == [("x1.xm1", ("n1", "n2", "0", "0"))]
