import re

import numpy as np
import pytest

from arkos import fitting, model, rawfile
from arkos.rawfile import Plot

OSDI = model.ROOT / "build" / "model" / "arkos_channel.osdi"

# a channel with round numbers, and no droop unless a test gives it one
CARD = {
    "ron_0": 20.0, "ron_1": 2.0, "ron_2": -0.2, "ron_3": 0.01,
    "boosted_vgs": 4.5, "threshold": 1.0, "droop_rate_low": 0.0, "droop_rate_high": 0.0,
    "droop_level": 4.5, "recharge_time": 6e-9,
    "receive_resistance": 120.0, "pad_capacitance": 0.5e-12, "rx_capacitance": 0.25e-12,
}


def ron(level):
    return CARD["ron_0"] + level * (CARD["ron_1"] + level * (CARD["ron_2"] + level * CARD["ron_3"]))


def pwl_points(text):
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", text)]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_stimulus_boosts_at_rest_and_reads_after_each_step():
    stimulus = model.on_resistance_stimulus(model.CHECK_LEVELS)
    time, drive = pwl_points(stimulus.drive)
    assert np.all(np.diff(time) >= 0)
    assert np.interp(model.BOOST_RISE, time, drive) == 0.0
    current_time, current = pwl_points(stimulus.current)
    assert np.all(np.diff(current_time) >= 0)
    for level in stimulus.levels:
        for window, sign in ((level.up, 1), (level.down, -1)):
            assert window[1] - window[0] == pytest.approx(model.WINDOW)
            middle = sum(window) / 2
            assert np.interp(middle, time, drive) == pytest.approx(level.volts)
            assert np.interp(middle, current_time, current) == pytest.approx(sign * model.TEST_CURRENT)
    assert stimulus.stop >= stimulus.levels[-1].down[1]


def synthetic_plot(stimulus, resistance):
    time = np.arange(0, stimulus.stop, 0.5e-9)
    drive = np.interp(time, *pwl_points(stimulus.drive))
    current = np.interp(time, *pwl_points(stimulus.current))
    element = drive + current * np.array([resistance(level) for level in drive])
    data = {"time": time, "v(txin)": drive, f"v(el_{model.CHANNEL})": element}
    return Plot("Transient Analysis", list(data), data)


def test_drop_readings_of_known_switch():
    stimulus = model.on_resistance_stimulus(model.FIT_LEVELS)
    found = model.drop_readings(synthetic_plot(stimulus, ron), stimulus)
    assert sorted(found) == list(model.FIT_LEVELS)
    for level, value in found.items():
        assert value == pytest.approx(ron(level), rel=1e-3)


def test_drop_readings_without_the_element_fail():
    stimulus = model.on_resistance_stimulus(model.FIT_LEVELS)
    time = np.linspace(0, stimulus.stop, 100)
    data = {"time": time, "v(txin)": time}
    with pytest.raises(rawfile.RawFileError):
        model.drop_readings(Plot("t", list(data), data), stimulus)


def test_level_names_match_the_ron_bench():
    assert [model.level_name(level) for level in model.FIT_LEVELS] == ["0v", "1v5", "3v", "4v5"]


def test_card_lists_every_parameter():
    text = model.card(CARD, "tt")
    assert f".model {model.MODEL_NAME} arkos_channel" in text
    for name, value in CARD.items():
        assert f"+ {name}={model.spice_number(value)}" in text


def test_log_failures_are_found():
    log = "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nNote: fine\n"
    assert model.failures(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-9"]
    assert model.failures("Note: Simulation executed from .control section\n") == []


def test_missing_inputs_fail(tmp_path, capsys):
    assert model.main(["--folder", str(tmp_path), "--header", str(tmp_path / "none.spice"),
                       "--netlist", str(tmp_path / "none.spice")]) == 2
    assert "no header" in capsys.readouterr().err


def test_spice_init_without_model_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.spice_init(tmp_path, tmp_path / "missing.osdi")


def test_broken_deck_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxmissing a 0 nothing\n.control\ntran 1n 10n\nwrite broken.raw v(a)\n.endc\n.end\n"
    with pytest.raises(model.BenchError):
        model.simulate(tmp_path, "broken", deck)


# the compiled model in ngspice

@pytest.fixture
def fitted(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    model.spice_init(tmp_path, OSDI)

    def card(**changes):
        path = tmp_path / "card.spice"
        path.write_text(model.card({**CARD, **changes}, "test"))
        return path
    return card


def test_model_on_resistance_follows_its_polynomial(tmp_path, fitted):
    stimulus = model.on_resistance_stimulus(model.CHECK_LEVELS)
    deck = model.on_resistance_deck(model.model_head("test", fitted(), 1.8), stimulus, "ron", False)
    found = model.drop_readings(model.simulate(tmp_path, "ron", deck), stimulus)
    for level in model.CHECK_LEVELS:
        assert found[level] == pytest.approx(ron(level), rel=2e-3)


def test_model_droop_over_the_longest_phase(tmp_path, fitted):
    rate = 50e3
    sweep = tuple(reversed(model.FIT_LEVELS))
    end = model.BOOST_RISE + model.LONGEST_PHASE
    stimulus = model.on_resistance_stimulus(sweep, end - model.on_resistance_stimulus(sweep, 0).stop)
    deck = model.longest_phase_deck(model.model_head("test", fitted(droop_rate_low=rate, droop_rate_high=rate), 1.8),
                                    stimulus, "phase")
    plot = model.simulate(tmp_path, "phase", deck)
    stored = plot.voltage(f"n.xdut.nchannel_{model.CHANNEL}#stored").real
    expected = CARD["boosted_vgs"] * np.exp(-rate * model.LONGEST_PHASE / CARD["boosted_vgs"])
    assert np.interp(end, plot.scale.real, stored) == pytest.approx(expected, rel=1e-3)
    assert stored[0] == pytest.approx(CARD["boosted_vgs"], rel=1e-6)

    # the on-resistance rises with the lost overdrive
    found = model.drop_readings(plot, stimulus)
    level = stimulus.levels[0]
    when = (level.up[0] + level.down[1]) / 2
    vgs = np.interp(when, plot.scale.real, stored)
    rise = (CARD["boosted_vgs"] - CARD["threshold"]) / (vgs - CARD["threshold"])
    assert found[4.5] == pytest.approx(ron(4.5) * rise, rel=2e-3)


def test_model_receive_bandwidth_matches_its_two_poles(tmp_path, fitted):
    deck = model.receive_deck(model.model_head("test", fitted(), 1.8), "receive", False)
    plot = model.simulate(tmp_path, "receive", deck)
    measured = fitting.bandwidth(plot.scale.real, plot.voltage("rx"))
    rx_total = model.CHANNELS * CARD["rx_capacitance"] + model.LOAD_CAPACITANCE
    path = fitting.ReceivePath(CARD["receive_resistance"], CARD["pad_capacitance"], rx_total)
    frequency = np.logspace(6, np.log10(3e9), 401)
    expected = fitting.bandwidth(frequency, path.response(frequency, model.SOURCE_RESISTANCE, model.LOAD_RESISTANCE))
    assert measured == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_longest_phase_reads_the_worst_level(tmp_path, fitted, slope):
    rate = 20e3
    card = fitted(ron_1=slope, ron_2=0.0, ron_3=0.0, droop_rate_low=rate, droop_rate_high=rate)
    worst, droop = model.longest_phase(tmp_path, card, 1.8)
    expected_droop = 100 * (1 - np.exp(-rate * model.LONGEST_PHASE / CARD["boosted_vgs"]))
    assert droop == pytest.approx(expected_droop, rel=2e-3)
    vgs = CARD["boosted_vgs"] * (1 - expected_droop / 100)
    rise = (CARD["boosted_vgs"] - CARD["threshold"]) / (vgs - CARD["threshold"])
    highest = max(CARD["ron_0"], CARD["ron_0"] + slope * 4.5)
    assert worst == pytest.approx(highest * rise, rel=5e-3)
