from arkos import saves


def test_every_mos_terminal_and_bench_node(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\nxm1 a b inner 0 sky130_fd_pr__nfet_g5v0d10v5\n"
                                         "xr1 inner 0 0 sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n")
    (tmp_path / "top.spice").write_text("* top\nxdut txin rx leaf\n")
    found = saves.nodes(tmp_path / "top.spice", [tmp_path / "leaf.spice"])
    assert "xdut.inner" in found and "txin" in found and "rx" in found
    assert "0" not in found
    assert found.count("rx") == 1


def test_missing_file_fails(tmp_path):
    assert saves.main([str(tmp_path / "out.spice"), str(tmp_path / "none.spice"), str(tmp_path / "none2.spice")]) == 1
