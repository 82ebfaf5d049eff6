"""Datasheet curves from a sign-off run's folders (build/signoff/arkos/spec)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from arkos import rawfile  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "fs_cold"]
LEVELS = [("ron_0v_ohm", 0.0), ("ron_1v5_ohm", 1.5), ("ron_3v_ohm", 3.0), ("ron_4v5_ohm", 4.5)]


def printed(log, name):
    """The last 'name = number' line of an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"no '{name}' line in {log}")
    return float(found[-1])


def plot(raw_path):
    plots = rawfile.read(raw_path)
    return plots[0] if isinstance(plots, list) else plots


def figure(width=4.2, height=2.8):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def finish(fig, axes, path, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def on_resistance(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        log = spec / "ron" / corner / "run.log"
        levels = [level for _, level in LEVELS]
        values = [printed(log, name) for name, _ in LEVELS]
        axes.plot(levels, values, marker="o", label=corner)
    axes.set_ylim(bottom=0)
    finish(fig, axes, out / "datasheet_on_resistance.png", "input level (V)", "on-resistance (ohm)")


def receive_response(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        data = plot(spec / "rx_bandwidth" / corner / "rx_bandwidth.raw")
        frequency = data.scale.real
        gain = 20 * np.log10(np.abs(data.voltage("rx")))
        axes.semilogx(frequency / 1e6, gain - gain[0], label=corner)
    axes.set_ylim(-12, 3)
    finish(fig, axes, out / "datasheet_receive_response.png", "frequency (MHz)", "rx gain from 1 MHz (dB)")


def transmit_pulse(spec, out):
    fig, axes = figure()
    for corner in ["tt", "ss_hot", "ff_hot"]:
        data = plot(spec / "pulse" / corner / "pulse.raw")
        time = data.scale.real
        inside = (time > 1.38e-6) & (time < 1.52e-6)
        axes.plot((time[inside] - 1.4e-6) * 1e9, data.voltage("el_3")[inside].real, label=f"element, {corner}")
    data = plot(spec / "pulse" / "tt" / "pulse.raw")
    time = data.scale.real
    inside = (time > 1.38e-6) & (time < 1.52e-6)
    axes.plot((time[inside] - 1.4e-6) * 1e9, data.voltage("txin")[inside].real, "k--", label="txin, tt")
    finish(fig, axes, out / "datasheet_transmit_pulse.png", "time from the pulse (ns)", "voltage (V)")


def wake(spec, out):
    fig, axes = figure()
    data = plot(spec / "wake" / "tt" / "wake.raw")
    time = data.scale.real * 1e9
    charge = (data.voltage("xdut.xchannel_0.xswitch_top") - data.voltage("xdut.xchannel_0.xswitch_bot")).real
    axes.plot(time, charge, label="boost capacitor, channel 0")
    axes.plot(time, data.voltage("xdut.vbias").real, label="vbias")
    axes.plot(time, data.voltage("ready").real, label="ready")
    finish(fig, axes, out / "datasheet_wake.png", "time (ns), pd released at 80 ns", "voltage (V)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a sign-off run's spec folder")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        for draw in (on_resistance, receive_response, transmit_pulse, wake):
            draw(args.spec, args.out)
    except (OSError, ValueError, rawfile.RawFileError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
