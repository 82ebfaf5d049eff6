"""Records on the fitted channel model that are too long for the transistors: a transmit burst and a channel scan."""

import argparse
import sys
from pathlib import Path

from . import echo, fitting, model, rawfile, waves

VDD = 1.8
DRIVE_LEVEL = 4.5

# burst: transmit phases of the time-out's length with the pad held high, the droop bench's case
PHASES = 6
PHASE = model.LONGEST_PHASE
GAP = 20 * 20e-9
HOLD_DELAY = 100e-9
DROOP_LIMIT_PCT = 10.0
RECHARGE_LIMIT_PCT = 1.0

# scan: each channel in receive in turn, with an echo on its element
SLOT = 2.5e-6
ECHO_DELAY = 300e-9
ECHO_CYCLES = 20
ECHO_AMPLITUDE = 0.2
RX_LIMIT_PCT = 90.0


def header(title, card):
    channels = range(model.CHANNELS)
    ports = " ".join([f"el_{k}" for k in channels] + [f"boost_{k}" for k in channels]
                     + [f"rx_enable_{k}" for k in channels])
    return "\n".join([
        f"* ARKOS model record: {title}",
        "",
        f".include {Path(card).resolve()}",
        f".include {model.ROOT}/model/arkos_model.spice",
        f".include {model.ROOT}/benches/lib/fixture.spice",
        f".param vdd={VDD}",
        "",
        f"xdut txin rx {ports} 0 arkos_model",
        "xload rx receive_load",
        *[f"xelement_{k} el_{k} echo_{k} element" for k in channels],
        "",
    ])


# burst

def burst_timing():
    """(boost rise, reading windows, start of the test current) of each phase, which ends with +I and -I."""
    phases = []
    reading = 2 * (model.EDGE + model.SETTLE + model.WINDOW) + 3 * model.EDGE
    for k in range(PHASES):
        boost = model.BOOST_RISE + k * (PHASE + GAP)
        up = boost + PHASE - reading
        down = up + model.EDGE + model.SETTLE + model.WINDOW
        end = down + model.EDGE + model.SETTLE + model.WINDOW
        phases.append((boost, fitting.Level(DRIVE_LEVEL, (up + model.EDGE + model.SETTLE, down),
                                            (down + model.EDGE + model.SETTLE, end)), up))
    return phases


def burst_deck(card, name):
    boost, drive, current = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for rise, level, up in burst_timing():
        fall = rise + PHASE
        boost += [(rise, 0.0), (rise + 0.5e-9, VDD), (fall, VDD), (fall + 0.5e-9, 0.0)]
        drive += [(rise + HOLD_DELAY, 0.0), (rise + HOLD_DELAY + model.EDGE, DRIVE_LEVEL),
                  (fall, DRIVE_LEVEL), (fall + model.EDGE, 0.0)]
        down, end = level.up[1], level.down[1]
        current += [(up, 0.0), (up + model.EDGE, model.TEST_CURRENT), (down, model.TEST_CURRENT),
                    (down + model.EDGE, -model.TEST_CURRENT), (end, -model.TEST_CURRENT), (end + model.EDGE, 0.0)]
    stop = burst_timing()[-1][0] + PHASE + GAP
    idle = [f"v{control}_{k} {control}_{k} 0 0" for k in range(1, model.CHANNELS) for control in ("boost", "rx_enable")]
    title = f"{PHASES} transmit phases of {PHASE * 1e6:g} us on channel 0, pad held at {DRIVE_LEVEL:g} V"
    return header(title, card) + "\n".join([
        "* channel 0 boosted for each phase",
        f"vboost boost_0 0 {model.pwl(boost)}",
        "vrx rx_enable_0 0 0",
        *idle,
        "",
        "* pulser through 50 ohm and the cable, and the test current at the end of each phase",
        f"vpulse pulse_source 0 {model.pwl(drive)}",
        "rpulser pulse_source cable_near 50",
        "xcable cable_near txin cable",
        f"itest 0 el_0 {model.pwl(current)}",
        *[f"vecho_{k} echo_{k} 0 0" for k in range(model.CHANNELS)],
        "",
        ".control",
        "save v(txin) v(el_0) n.xdut.nchannel_0#stored",
        f"tran 1n {model.spice_number(stop)} 0 20n",
        f"write {name}.raw v(txin) v(el_0) n.xdut.nchannel_0#stored",
        ".endc",
        ".end",
        "",
    ])


def burst_results(plot):
    time = plot.scale.real
    stored = plot.voltage("n.xdut.nchannel_0#stored").real
    drop = plot.voltage("el_0").real - plot.voltage("txin").real
    rows = []
    for rise, level, _ in burst_timing():
        start = waves.value_at(time, stored, rise)
        end = waves.value_at(time, stored, rise + PHASE)
        resistance = fitting.on_resistance(time, drop, [level], model.TEST_CURRENT)[DRIVE_LEVEL]
        rows.append((start, end, 100 * (start - end) / start, resistance))
    return rows


def burst_worst(rows):
    """Largest droop, largest loss of gate voltage at a boost against the first, and highest on-resistance."""
    first = rows[0][0]
    return (max(row[2] for row in rows), max(100 * (first - row[0]) / first for row in rows),
            max(row[3] for row in rows))


def burst(card, folder):
    plot = model.simulate(folder, "burst", burst_deck(card, "burst"))
    rows = burst_results(plot)
    print("| Phase | Gate-source at boost (V) | At release (V) | Droop (%) | On-resistance at release (ohm) |")
    print("|---|---|---|---|---|")
    for k, (start, end, droop, resistance) in enumerate(rows, 1):
        print(f"| {k} | {start:.4f} | {end:.4f} | {droop:.3f} | {resistance:.2f} |")
    worst_droop, worst_recharge, worst_ron = burst_worst(rows)
    met = worst_droop <= DROOP_LIMIT_PCT and worst_recharge <= RECHARGE_LIMIT_PCT
    print(f"burst_droop_pct = {worst_droop:.6g}")
    print(f"burst_recharge_loss_pct = {worst_recharge:.6g}")
    print(f"burst_ron_max_ohm = {worst_ron:.6g}")
    print(f"burst: {'met' if met else 'missed'} (droop at most {DROOP_LIMIT_PCT:g} %,"
          f" gate at each boost within {RECHARGE_LIMIT_PCT:g} % of the first)")
    return met


# scan

def scan_deck(card, name):
    period = 1 / echo.FREQUENCY
    lines = []
    for k in range(model.CHANNELS):
        # the old rx falls two clocks before the new one rises, as in a channel change
        rise, fall = k * SLOT + 20e-9, (k + 1) * SLOT - 20e-9
        enable = [(0.0, 0.0), (rise, 0.0), (rise + 0.5e-9, VDD), (fall, VDD), (fall + 0.5e-9, 0.0)]
        begin = k * SLOT + ECHO_DELAY
        finish = begin + ECHO_CYCLES * period
        lines += [
            f"vboost_{k} boost_{k} 0 0",
            f"vrx_{k} rx_enable_{k} 0 {model.pwl(enable)}",
            f"becho_{k} echo_{k} 0 v = (time > {model.spice_number(begin)} && time < {model.spice_number(finish)})"
            f" ? {ECHO_AMPLITUDE:g} * sin(2 * pi * {echo.FREQUENCY:g} * (time - {model.spice_number(begin)})) : 0",
        ]
    saved = "v(rx) " + " ".join(f"v(el_{k}) v(echo_{k})" for k in range(model.CHANNELS))
    return header(f"receive on each channel in turn with an echo of {ECHO_CYCLES} cycles", card) + "\n".join([
        "* each channel in receive for its slot, with an echo on its element inside it",
        *lines,
        "rtx txin 0 50",
        "",
        ".control",
        f"save {saved}",
        f"tran 0.5n {model.spice_number(model.CHANNELS * SLOT)} 0 2n",
        f"write {name}.raw {saved}",
        ".endc",
        ".end",
        "",
    ])


def scan_worst(found):
    """Lowest share of the echo that reaches rx, in percent, and the channels that gave no echo."""
    return min(100 * rx / pad for rx, pad in found.values()), sorted(set(range(model.CHANNELS)) - set(found))


def scan(card, folder):
    plot = model.simulate(folder, "scan", scan_deck(card, "scan"))
    found = echo.gains(plot)
    worst, missing = scan_worst(found)
    print("| Channel | Echo at the pad (mV) | At rx (mV) | rx over pad (%) |")
    print("|---|---|---|---|")
    for channel, (rx, pad) in sorted(found.items()):
        print(f"| {channel} | {pad * 1e3:.2f} | {rx * 1e3:.2f} | {100 * rx / pad:.2f} |")
    met = not missing and worst >= RX_LIMIT_PCT
    print(f"scan_rx_pct = {worst:.6g}")
    print(f"scan_channels = {len(found)}")
    if missing:
        print(f"scan: no echo read on channel {', '.join(map(str, missing))}")
    print(f"scan: {'met' if met else 'missed'} (every channel's echo at least {RX_LIMIT_PCT:g} % at rx)")
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("burst", "scan"))
    parser.add_argument("--card", required=True, help="model card written by the model bench")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)
    card = Path(args.card)
    if not card.is_file():
        print(f"records: no model card at {card}", file=sys.stderr)
        return 2
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model.spice_init(folder)
    print(card.read_text().splitlines()[0].lstrip("* "))
    try:
        met = (burst if args.record == "burst" else scan)(card, folder)
    except (model.BenchError, fitting.FitError, rawfile.RawFileError, waves.WaveError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
