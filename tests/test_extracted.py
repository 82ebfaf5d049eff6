import pytest

from arkos import extracted

NETLIST = """* channel, extracted by Magic
.subckt channel pad core g vddh vss
X0 pad vddh sky130_fd_pr__diode_pd2nw_05v5 perim=32 area=15
X1 vss pad sky130_fd_pr__diode_pw2nd_05v5_nvt perim=128 area=59.9
X2 pad core vss sky130_fd_pr__res_high_po_5p73 l=2.95
X3 core g pad vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=0.5
X4 pad g core vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=40 as=8 ps=80 w=10 l=0.5
X5 core g pad vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=5 l=0.5
C0 pad vss 1.5e-15
.ends channel
"""


def test_diodes_get_zero_resistance_and_nothing_else():
    text, diodes, _, _ = extracted.for_simulation(NETLIST, "channel")
    lines = text.splitlines()
    assert diodes == 2
    assert lines[2].endswith("area=15 rs_int=0") and lines[3].endswith("area=59.9 rs_int=0")
    assert lines[4] == "X2 pad core vss sky130_fd_pr__res_high_po_5p73 l=2.95"
    assert lines[-2] == "C0 pad vss 1.5e-15"


def test_turned_fingers_join_with_each_terminals_junction():
    text, _, fingers, devices = extracted.for_simulation(NETLIST, "channel")
    joined = [line for line in text.splitlines() if line.startswith("X3 ")]
    # X4 runs from pad to core: its as belongs to core, the drain of X3
    assert joined == ["X3 core g pad vss sky130_fd_pr__nfet_g5v0d10v5 ad=9 pd=90 as=6 ps=60 w=20 l=0.5 nf=2"]
    assert "X4 " not in text
    assert (fingers, devices) == (3, 2)
    assert "X5 core g pad vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=5 l=0.5 nf=1" in text


def test_diode_with_resistance_is_kept():
    text, diodes, _, _ = extracted.for_simulation(NETLIST.replace("area=15", "area=15 rs_int=0"), "channel")
    assert diodes == 1 and text.count("rs_int=0") == 2


def test_garbled_device_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.for_simulation(NETLIST.replace("w=5 l=0.5", "w5 l=0.5"), "channel")


def test_wrong_cell_fails(tmp_path):
    (tmp_path / "in.spice").write_text(NETLIST)
    assert extracted.main([str(tmp_path / "in.spice"), str(tmp_path / "out.spice"), "--cell", "rx_leg"]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_diodeless_input_fails(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "in.spice").write_text(".subckt channel a b\nC0 a b 1f\n.ends\n")
    assert extracted.main([str(tmp_path / "in.spice"), str(tmp_path / "out.spice")]) == 1
