import numpy as np
import pytest

from arkos import echo, model, records

from test_model import CARD, OSDI, ron


@pytest.fixture
def card(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    model.spice_init(tmp_path, OSDI)
    path = tmp_path / "card.spice"
    path.write_text(model.card({**CARD, "droop_rate_low": 20e3, "droop_rate_high": 20e3}, "test"))
    return path


def test_burst_droops_and_recharges_as_its_parameters_say(tmp_path, card, monkeypatch):
    monkeypatch.setattr(records, "PHASES", 2)
    rows = records.burst_results(model.simulate(tmp_path, "burst", records.burst_deck(card, "burst")))
    vgs = CARD["boosted_vgs"]
    end = vgs * np.exp(-20e3 * records.PHASE / vgs)
    for start, finish, droop, resistance in rows:
        assert start == pytest.approx(vgs, rel=1e-4)
        assert finish == pytest.approx(end, rel=1e-3)
        assert droop == pytest.approx(100 * (vgs - end) / vgs, rel=0.01)
        rise = (vgs - CARD["threshold"]) / (end - CARD["threshold"])
        assert resistance == pytest.approx(ron(4.5) * rise, rel=5e-3)


def test_scan_reads_every_channel_through_the_receive_path(tmp_path, card):
    found = echo.gains(model.simulate(tmp_path, "scan", records.scan_deck(card, "scan")))
    assert sorted(found) == list(range(model.CHANNELS))
    omega = 2 * np.pi * echo.FREQUENCY
    rx_total = model.CHANNELS * CARD["rx_capacitance"] + model.LOAD_CAPACITANCE
    load = 1 / (1 / model.LOAD_RESISTANCE + 1j * omega * rx_total)
    expected = abs(load / (CARD["receive_resistance"] + load))
    for rx, pad in found.values():
        assert rx / pad == pytest.approx(expected, rel=2e-3)


def test_missing_card_fails(tmp_path, capsys):
    assert records.main(["scan", "--card", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 2
    assert "no model card" in capsys.readouterr().err


@pytest.mark.parametrize("order,loss", [(1, 100 * 0.10 / 4.50), (-1, 100 * 0.08 / 4.48)])
def test_burst_worst_of_unequal_phases(order, loss):
    rows = [(4.50, 4.45, 1.11, 24.0), (4.40, 4.30, 2.27, 25.0), (4.48, 4.47, 0.22, 23.0)][::order]
    assert records.burst_worst(rows) == (pytest.approx(2.27), pytest.approx(loss), 25.0)


@pytest.mark.parametrize("first,second", [(0.95, 0.80), (0.80, 0.95)])
def test_scan_worst_of_unequal_channels(first, second):
    found = {k: (0.1 * (first if k == 2 else second if k == 5 else 0.99), 0.1) for k in range(model.CHANNELS)}
    worst, missing = records.scan_worst(found)
    assert worst == pytest.approx(80.0)
    assert missing == []


def test_scan_names_a_silent_channel():
    found = {k: (0.099, 0.1) for k in range(model.CHANNELS) if k != 3}
    assert records.scan_worst(found) == (pytest.approx(99.0), [3])
