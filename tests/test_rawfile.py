import numpy as np
import pytest

from arkos import rawfile
from conftest import write_raw


def test_binary_values_come_back(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", time, {"v(out)": 2 * time / 1e-6, "v(x1.m)": np.full(11, 0.9)})
    plot = rawfile.last(tmp_path / "a.raw")
    assert plot.voltage("out")[5] == pytest.approx(1.0)
    assert plot.voltage("X1.M")[0] == pytest.approx(0.9)
    assert np.all(plot.voltage("0") == 0)


def test_complex_values_come_back(tmp_path):
    frequency = np.array([1e6, 1e7])
    write_raw(tmp_path / "ac.raw", frequency, {"v(rx)": np.array([1 + 0j, 0.5 - 0.5j])}, complex_data=True)
    plot = rawfile.last(tmp_path / "ac.raw")
    assert plot.voltage("rx")[1] == pytest.approx(0.5 - 0.5j)
    assert plot.scale[1].real == pytest.approx(1e7)


def test_ascii_file(tmp_path):
    text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.5\n\n 1\t1e-9\n\t-2.5\n")
    (tmp_path / "a.raw").write_text(text)
    assert list(rawfile.last(tmp_path / "a.raw").voltage("a")) == [1.5, -2.5]


def test_cut_file_fails(tmp_path):
    time = np.linspace(0, 1, 5)
    write_raw(tmp_path / "a.raw", time, {"v(a)": time})
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-9])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")
    write_raw(tmp_path / "a.raw", [0, 1], {"v(a)": [0, 1]})
    with pytest.raises(rawfile.RawFileError):
        rawfile.last(tmp_path / "a.raw").voltage("b")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: t\nFlags: real\nNo. Variables: two\nVariables:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")
