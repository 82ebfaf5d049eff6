import numpy as np
import pytest

from arkos import transmit, waves
from conftest import write_raw

DECK = """* transmit test deck
xm1 el gate txbus 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
xm2 rx rx_enable_3 mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def edge(time, at, high=1.8):
    return np.where(time >= at, high, 0.0)


def run_folder(tmp_path, boosted=(3,), end=600e-9):
    time = np.linspace(0, end, 6001)
    vectors = {"v(vdd)": np.full_like(time, 1.8), "v(tx_req)": edge(time, 10e-9)}
    for channel in range(8):
        boost = edge(time, 20e-9) - edge(time, 60e-9) if channel in boosted else np.zeros_like(time)
        vectors[f"v(boost_{channel})"] = boost
        vectors[f"v(rx_enable_{channel})"] = edge(time, 100e-9) if channel == 3 else np.zeros_like(time)
    rx = np.full_like(time, 0.9)
    rx[(time > 150e-9) & (time < 160e-9)] += 0.030
    rx[(time > 400e-9) & (time < 410e-9)] -= 0.080
    vectors["v(rx)"] = rx
    vectors["v(gate)"] = 5.1 * (edge(time, 20e-9, 1) - edge(time, 60e-9, 1)) + 0.2 * edge(time, 30e-9, 1) * (time < 40e-9)
    vectors["v(txbus)"] = np.zeros_like(time)
    vectors["v(el)"] = 3.0 * edge(time, 35e-9, 1) * (time < 45e-9)
    vectors["v(mid)"] = np.full_like(time, 0.9)
    write_raw(tmp_path / "pulse.raw", time, vectors)
    (tmp_path / "run.sp").write_text(DECK)
    return tmp_path


def test_figures_from_window(tmp_path):
    figures, notes = transmit.measure(run_folder(tmp_path), "pulse.raw")
    assert figures["rx_move_mv"] == pytest.approx(30, abs=0.5)
    assert figures["vgs_max_v"] == pytest.approx(5.3, abs=1e-6)
    assert figures["vds_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["low_voltage_max_v"] == pytest.approx(1.8, abs=1e-6)
    assert notes[0].startswith("channel 3")


def test_until_end_takes_later_events(tmp_path):
    figures, _ = transmit.measure(run_folder(tmp_path), "pulse.raw", until_end=True)
    assert "rx_move_mv" not in figures


def test_two_boosted_channels_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        transmit.measure(run_folder(tmp_path, boosted=(2, 3)), "pulse.raw")


def test_run_too_short_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        transmit.measure(run_folder(tmp_path, end=250e-9), "pulse.raw")


def test_main_reports_failure(tmp_path, capsys):
    assert transmit.main(["missing.raw", "--folder", str(tmp_path)]) == 1
