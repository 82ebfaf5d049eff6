"""Model bench: fits the channel's Verilog-A model to transistor runs and checks it at other levels."""

import argparse
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

from . import echo, fitting, rawfile, waves
from . import figures as figures_module

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = 7
CHANNELS = 8

FIT_LEVELS = (0.0, 1.5, 3.0, 4.5)
CHECK_LEVELS = (0.75, 2.25, 3.75)
TEST_CURRENT = 0.5e-3

# stimulus timing
PRE_FALL = 20e-9
BOOST_RISE = 40e-9
FIRST_LEVEL = 100e-9
EDGE = 2e-9
SETTLE = 20e-9
# Each reading is averaged over one period of the element's motional branch, so that the ring
# that a level step leaves in it cancels.
WINDOW = 1 / echo.FREQUENCY

# droop run: boosted at 0 V, then at 4.5 V, then released and precharged as the sequencer does
DROOP_HIGH = 4.5
BOOST_SETTLE = 200e-9
STEP_SETTLE = 300e-9
DROOP_WINDOW = 0.8e-6
RECHARGE_DELAY = 40e-9
RECHARGE_WINDOW = 100e-9

# longest transmit phase: the sequencer's time-out of 512 clocks
LONGEST_PHASE = 512 * 20e-9

# receive path test conditions
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 2e-12

MODEL_NAME = "arkos_fitted"
CARD = "arkos_fitted.spice"


class BenchError(Exception):
    pass


def level_name(volts):
    text = f"{volts:g}"
    return text.replace(".", "v") if "." in text else text + "v"


def spice_number(value):
    return f"{value:.6g}"


# on-resistance stimulus

@dataclass(frozen=True)
class Stimulus:
    levels: tuple
    drive: str
    current: str
    stop: float


def on_resistance_stimulus(levels, start=FIRST_LEVEL):
    """Input levels held in turn from start, each with +I and then -I into the element pad.

    The pad rests at 0 V until the switch is boosted, as it does behind the pulser, and steps to the
    first level at FIRST_LEVEL. The switch's gate follows its source only partly, so its on-resistance
    depends on the level it was boosted at as well as on the present one.
    """
    drive = [(0.0, 0.0), (FIRST_LEVEL, 0.0), (FIRST_LEVEL + EDGE, levels[0])]
    current = [(0.0, 0.0)]
    readings = []
    at = start
    for k, volts in enumerate(levels):
        if k:
            drive += [(at, levels[k - 1]), (at + EDGE, volts)]
        up = at + SETTLE
        down = up + EDGE + SETTLE + WINDOW
        end = down + EDGE + SETTLE + WINDOW
        current += [(up, 0.0), (up + EDGE, TEST_CURRENT), (down, TEST_CURRENT), (down + EDGE, -TEST_CURRENT),
                    (end, -TEST_CURRENT), (end + EDGE, 0.0)]
        readings.append(fitting.Level(volts, (up + EDGE + SETTLE, down), (down + EDGE + SETTLE, end)))
        at = end + 2 * EDGE
    return Stimulus(tuple(readings), pwl(drive), pwl(current), at)


def pwl(points):
    return "pwl(" + " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points) + ")"


# decks

def transistor_head(title, header, netlist):
    return f"""* ARKOS model bench: {title}

.include {header}
.include {netlist}
.include {ROOT}/spice/arkos.spice
.include {ROOT}/benches/lib/fixture.spice
.include {ROOT}/benches/lib/one_channel.spice

* supplies
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vlow low 0 0
vhigh high 0 {{vdd}}
rbias_pd bias_pd low 200
xload rx receive_load
"""


def model_head(title, card, vdd):
    others = [k for k in range(CHANNELS) if k != CHANNEL]
    idle = [f"v{control}_{k} {control}_{k} 0 0" for k in others for control in ("boost", "rx_enable")]
    elements = [f"xelement_{k} el_{k} 0 element" for k in others]
    ports = " ".join([f"el_{k}" for k in range(CHANNELS)] + [f"boost_{k}" for k in range(CHANNELS)]
                     + [f"rx_enable_{k}" for k in range(CHANNELS)])
    return "\n".join([
        f"* ARKOS model bench: {title}",
        "",
        f".include {card}",
        f".include {ROOT}/model/arkos_model.spice",
        f".include {ROOT}/benches/lib/fixture.spice",
        f".param vdd={spice_number(vdd)}",
        "",
        f"xdut txin rx {ports} 0 arkos_model",
        "xload rx receive_load",
        "",
        "* idle channels and their elements",
        *idle,
        *elements,
        "",
    ])


def on_resistance_deck(head, stimulus, name, transistors):
    if transistors:
        controls = f"""* channel {CHANNEL} boosted: pre falls, then boost rises and iso falls
vpre pre_drive 0 pwl(0 {{vdd}} {spice_number(PRE_FALL)} {{vdd}} {spice_number(PRE_FALL + 0.5e-9)} 0)
vboost boost_drive 0 pwl(0 0 {spice_number(BOOST_RISE)} 0 {spice_number(BOOST_RISE + 0.5e-9)} {{vdd}})
viso iso_drive 0 pwl(0 {{vdd}} {spice_number(BOOST_RISE)} {{vdd}} {spice_number(BOOST_RISE + 0.5e-9)} 0)
rpre pre_{CHANNEL} pre_drive 200
rboost boost_{CHANNEL} boost_drive 200
riso iso_{CHANNEL} iso_drive 200
rdis dis_{CHANNEL} low 200
rhold hold_{CHANNEL} high 200
rrx rx_enable_{CHANNEL} low 200
"""
    else:
        controls = f"""* channel {CHANNEL} boosted
vboost boost_{CHANNEL} 0 pwl(0 0 {spice_number(BOOST_RISE)} 0 {spice_number(BOOST_RISE + 0.5e-9)} {{vdd}})
vrx rx_enable_{CHANNEL} 0 0
"""
    return head + controls + f"""
* levels through the pulser's 50 ohm, and the test current into the element pad
vtx tx_drive 0 {stimulus.drive}
rtx txin tx_drive 50
itest 0 el_{CHANNEL} {stimulus.current}
xelement_{CHANNEL} el_{CHANNEL} 0 element

.control
save v(txin) v(el_{CHANNEL})
tran 1n {spice_number(stimulus.stop)} 0 10n
write {name}.raw v(txin) v(el_{CHANNEL})
.endc
.end
"""


@dataclass(frozen=True)
class DroopTiming:
    low: tuple
    step: float
    high: tuple
    release: float
    recharge: tuple


def droop_timing():
    low = (BOOST_RISE + BOOST_SETTLE, BOOST_RISE + BOOST_SETTLE + DROOP_WINDOW)
    step = low[1]
    high = (step + EDGE + STEP_SETTLE, step + EDGE + STEP_SETTLE + DROOP_WINDOW)
    release = high[1]
    precharge = release + RECHARGE_DELAY
    return DroopTiming(low, step, high, release, (precharge, precharge + RECHARGE_WINDOW))


def droop_deck(head, name):
    timing = droop_timing()
    release, precharge = spice_number(timing.release), spice_number(timing.recharge[0])
    released, precharged = spice_number(timing.release + 0.5e-9), spice_number(timing.recharge[0] + 0.5e-9)
    node = f"xdut.xchannel_{CHANNEL}.xswitch"
    return head + f"""
* channel {CHANNEL} boosted, then released and precharged again
vpre pre_drive 0 pwl(0 {{vdd}} {spice_number(PRE_FALL)} {{vdd}} {spice_number(PRE_FALL + 0.5e-9)} 0 {precharge} 0 {precharged} {{vdd}})
vboost boost_drive 0 pwl(0 0 {spice_number(BOOST_RISE)} 0 {spice_number(BOOST_RISE + 0.5e-9)} {{vdd}} {release} {{vdd}} {released} 0)
viso iso_drive 0 pwl(0 {{vdd}} {spice_number(BOOST_RISE)} {{vdd}} {spice_number(BOOST_RISE + 0.5e-9)} 0 {precharge} 0 {precharged} {{vdd}})
vdis dis_drive 0 pwl(0 0 {release} 0 {released} {{vdd}} {precharge} {{vdd}} {precharged} 0)
rpre pre_{CHANNEL} pre_drive 200
rboost boost_{CHANNEL} boost_drive 200
riso iso_{CHANNEL} iso_drive 200
rdis dis_{CHANNEL} dis_drive 200
rhold hold_{CHANNEL} high 200
rrx rx_enable_{CHANNEL} low 200
xelement_{CHANNEL} el_{CHANNEL} 0 element

* transmit pad at 0 V, at {DROOP_HIGH:g} V from the second window to the release, through the pulser's 50 ohm
vtx tx_drive 0 pwl(0 0 {spice_number(timing.step)} 0 {spice_number(timing.step + EDGE)} {DROOP_HIGH:g} {release} {DROOP_HIGH:g} {spice_number(timing.release + EDGE)} 0)
rtx txin tx_drive 50

.control
save v({node}_gate) v({node}_top) v({node}_bot) v(xdut.txbus_{CHANNEL}) v(el_{CHANNEL})
tran 5n {spice_number(timing.recharge[1])} 0 50n
write {name}.raw v({node}_gate) v({node}_top) v({node}_bot) v(xdut.txbus_{CHANNEL}) v(el_{CHANNEL})
.endc
.end
"""


def receive_deck(head, name, transistors):
    if transistors:
        controls = f"""* channel {CHANNEL} in receive
rpre pre_{CHANNEL} high 200
rboost boost_{CHANNEL} low 200
riso iso_{CHANNEL} high 200
rdis dis_{CHANNEL} low 200
rhold hold_{CHANNEL} low 200
rrx rx_enable_{CHANNEL} high 200
rtx txin 0 50
"""
    else:
        controls = f"""* channel {CHANNEL} in receive
vboost boost_{CHANNEL} 0 0
vrx rx_enable_{CHANNEL} 0 {{vdd}}
rtx txin 0 50
"""
    return head + controls + f"""
* {SOURCE_RESISTANCE:g} ohm source at the element pad, biased at the receive node's 0.9 V
vsource source 0 dc 0.9 ac 1
rsource source el_{CHANNEL} {SOURCE_RESISTANCE:g}

.control
save v(rx)
ac dec 40 1meg 3g
write {name}.raw v(rx)
.endc
.end
"""


def longest_phase_deck(head, stimulus, name):
    return head + f"""* channel {CHANNEL} boosted for the longest transmit phase
vboost boost_{CHANNEL} 0 pwl(0 0 {spice_number(BOOST_RISE)} 0 {spice_number(BOOST_RISE + 0.5e-9)} {{vdd}})
vrx rx_enable_{CHANNEL} 0 0

* transmit pad boosted at 0 V and held at the highest level, then the levels in turn at the end of the phase
vtx tx_drive 0 {stimulus.drive}
rtx txin tx_drive 50
itest 0 el_{CHANNEL} {stimulus.current}
xelement_{CHANNEL} el_{CHANNEL} 0 element

.control
save v(txin) v(el_{CHANNEL}) n.xdut.nchannel_{CHANNEL}#stored
tran 1n {spice_number(stimulus.stop)} 0 10n
write {name}.raw v(txin) v(el_{CHANNEL}) n.xdut.nchannel_{CHANNEL}#stored
.endc
.end
"""


def card(parameters, corner):
    lines = [f"* ARKOS channel model, fitted at {corner}", f".model {MODEL_NAME} arkos_channel"]
    lines += [f"+ {name}={spice_number(value)}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# runs

def simulate(folder, name, deck):
    """Runs one deck in the folder and returns the last plot of its raw file."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    started = clock.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    seconds = clock.monotonic() - started
    problems = failures((folder / f"{name}.log").read_text(errors="replace"))
    if status != 0 or problems or not raw.is_file():
        reason = problems[0] if problems else f"ngspice exited with {status}" if status else "no raw file"
        raise BenchError(f"{name}: {reason} (see {folder / name}.log)")
    print(f"{name}: {seconds:.1f} s")
    return rawfile.last(raw)


def spice_init(folder, osdi=ROOT / "build" / "model" / "arkos_channel.osdi"):
    """An ngspice start-up file that loads the model, for runs outside signoff, which writes its own."""
    if not Path(osdi).is_file():
        raise BenchError(f"no compiled model at {osdi} (make model)")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi '{Path(osdi).resolve()}'\n")
    os.environ["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())


def failures(log):
    words = ("error", "timestep too small", "simulation interrupted", "singular matrix", "could not find")
    return [line.strip() for line in log.splitlines() if any(word in line.lower() for word in words)]


# the bench

def drop_readings(plot, stimulus):
    time = plot.scale.real
    drop = plot.voltage(f"el_{CHANNEL}").real - plot.voltage("txin").real
    return fitting.on_resistance(time, drop, stimulus.levels, TEST_CURRENT)


def droop_parameters(plot):
    time = plot.scale.real
    node = f"xdut.xchannel_{CHANNEL}.xswitch"
    source = [plot.voltage(f"xdut.txbus_{CHANNEL}").real, plot.voltage(f"el_{CHANNEL}").real]
    vgs = plot.voltage(f"{node}_gate").real - (source[0] + source[1] - abs(source[0] - source[1])) / 2
    charge = plot.voltage(f"{node}_top").real - plot.voltage(f"{node}_bot").real
    timing = droop_timing()
    return {
        "boosted_vgs": waves.value_at(time, vgs, timing.low[0]),
        "droop_rate_low": fitting.droop_rate(time, vgs, *timing.low),
        "droop_rate_high": fitting.droop_rate(time, vgs, *timing.high),
        "recharge_time": fitting.recharge_time(time, charge, *timing.recharge),
    }


def receive_parameters(plot):
    frequency = plot.scale.real
    path = fitting.receive_path(frequency, plot.voltage("rx"), SOURCE_RESISTANCE, LOAD_RESISTANCE)
    shared = (path.rx_capacitance - LOAD_CAPACITANCE) / CHANNELS
    if shared <= 0:
        raise BenchError(f"the fitted rx capacitance, {path.rx_capacitance * 1e12:.3g} pF, is under the load's own")
    return {
        "receive_resistance": path.resistance,
        "pad_capacitance": path.pad_capacitance,
        "rx_capacitance": shared,
    }, fitting.bandwidth(frequency, plot.voltage("rx"))


def longest_phase(folder, card_path, vdd):
    """The model's worst on-resistance over the fitted levels, and its droop, at the end of the longest phase."""
    end = BOOST_RISE + LONGEST_PHASE
    sweep = tuple(reversed(FIT_LEVELS))
    stimulus = on_resistance_stimulus(sweep, end - on_resistance_stimulus(sweep, 0).stop)
    plot = simulate(folder, "phase_model", longest_phase_deck(
        model_head("model over the longest transmit phase", card_path, vdd), stimulus, "phase_model"))
    time = plot.scale.real
    stored = plot.voltage(f"n.xdut.nchannel_{CHANNEL}#stored").real
    start, finish = waves.value_at(time, stored, BOOST_RISE), waves.value_at(time, stored, end)
    return max(drop_readings(plot, stimulus).values()), 100 * (start - finish) / start


def run(folder, header, netlist, corner, vdd):
    folder = Path(folder)
    figures, notes = {}, []

    def transistors(title):
        return transistor_head(title, header, netlist)

    # transistors at the fitted levels
    fit_stimulus = on_resistance_stimulus(FIT_LEVELS)
    fitted = drop_readings(simulate(folder, "ron_fit", on_resistance_deck(
        transistors("transistor on-resistance at the fitted levels"), fit_stimulus, "ron_fit", True)), fit_stimulus)
    coefficients = fitting.polynomial(fitted)
    for level, value in fitted.items():
        figures[f"ron_{level_name(level)}_ohm"] = value

    # gate droop and recharge, receive path
    parameters = {f"ron_{k}": value for k, value in enumerate(coefficients)}
    droop = droop_parameters(simulate(folder, "droop", droop_deck(
        transistors("transistor gate droop and recharge"), "droop")))
    parameters.update(droop)
    # At 0 V the gate still rises for microseconds after the boost while the charge sharing settles,
    # most at the hot corners. The model takes no droop there rather than a rise that would run on
    # over the whole phase.
    for name in ("droop_rate_low", "droop_rate_high"):
        parameters[name] = max(parameters[name], 0.0)
    parameters["droop_level"] = DROOP_HIGH
    receive, bandwidth = receive_parameters(simulate(folder, "receive", receive_deck(
        transistors("transistor receive path"), "receive", True)))
    parameters.update(receive)
    card_path = folder / CARD
    card_path.write_text(card(parameters, corner))

    # model against fresh transistor runs at the other levels
    check_stimulus = on_resistance_stimulus(CHECK_LEVELS)
    measured = drop_readings(simulate(folder, "ron_check", on_resistance_deck(
        transistors("transistor on-resistance at the check levels"), check_stimulus, "ron_check", True)),
        check_stimulus)
    modelled = drop_readings(simulate(folder, "ron_model", on_resistance_deck(
        model_head("model on-resistance at the check levels", card_path, vdd), check_stimulus, "ron_model", False)),
        check_stimulus)
    gap, worst_level = fitting.largest_gap(modelled, measured)
    for level in CHECK_LEVELS:
        notes.append(f"on-resistance at {level:g} V: transistors {measured[level]:.3f} ohm,"
                     f" model {modelled[level]:.3f} ohm, fit alone {fitting.evaluate(coefficients, level):.3f} ohm")
    notes.append(f"largest gap at {worst_level:g} V")
    figures["ron_error_pct"] = gap

    # model over the longest phase, and its receive path
    worst_ron, droop_pct = longest_phase(folder, card_path, vdd)
    plot = simulate(folder, "receive_model", receive_deck(model_head("model receive path", card_path, vdd),
                                                          "receive_model", False))
    model_bandwidth = fitting.bandwidth(plot.scale.real, plot.voltage("rx"))

    figures.update({
        "boosted_vgs_v": parameters["boosted_vgs"],
        "droop_rate_0v_mv_per_us": droop["droop_rate_low"] * 1e-3,
        "droop_rate_4v5_mv_per_us": droop["droop_rate_high"] * 1e-3,
        "recharge_ns": parameters["recharge_time"] * 1e9,
        "receive_ohm": parameters["receive_resistance"],
        "pad_capacitance_pf": parameters["pad_capacitance"] * 1e12,
        "rx_capacitance_pf": parameters["rx_capacitance"] * 1e12,
        "rx_bandwidth_mhz": bandwidth * 1e-6,
        "model_rx_bandwidth_mhz": model_bandwidth * 1e-6,
        "model_ron_worst_ohm": worst_ron,
        "model_droop_pct": droop_pct,
    })
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist"):
        value = getattr(args, name)
        if not value or not Path(value).exists():
            print(f"model: no {name} ({value or 'not given'})", file=sys.stderr)
            return 2
    try:
        figures, notes = run(Path(args.folder).resolve(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                             args.corner, args.vdd)
    except (BenchError, fitting.FitError, rawfile.RawFileError, waves.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures_module.emit(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
