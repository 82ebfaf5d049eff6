"""Echo gain at 13 MHz from element pad to receive node, by a least-squares sine fit."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile, waves

FREQUENCY = 13e6
CHANNELS = 8
SETTLE_PERIODS = 2


def amplitude(time, values, frequency=FREQUENCY):
    """Peak amplitude of the component at a known frequency, with offset and drift removed."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 8 or time[-1] - time[0] < 1.0 / frequency:
        raise waves.WaveError("the fit window is shorter than one period")
    phase = 2 * np.pi * frequency * (time - time[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time[0]])
    # Uneven ngspice steps: weight each sample by its share of the window.
    weight = np.sqrt(np.gradient(time))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
    return float(np.hypot(solution[0], solution[1]))


def burst_window(time, drive, frequency=FREQUENCY):
    """The part of an echo burst after the first periods, where both ends are driven."""
    drive = np.abs(np.asarray(drive, dtype=float))
    peak = drive.max()
    if peak <= 0:
        raise waves.WaveError("no echo on this element")
    active = np.flatnonzero(drive > 0.01 * peak)
    start = time[active[0]] + SETTLE_PERIODS / frequency
    stop = time[active[-1]]
    if stop - start < 1.0 / frequency:
        raise waves.WaveError("the echo burst is too short to fit")
    return start, stop


def gains(plot):
    """{channel: (rx amplitude, pad amplitude)} for each element that carried an echo."""
    time = plot.scale.real
    found = {}
    for channel in range(CHANNELS):
        name = f"v(echo_{channel})"
        if name not in plot:
            continue
        drive = plot[name].real
        if np.abs(drive).max() < 1e-3:
            continue
        start, stop = burst_window(time, drive)
        inside = (time >= start) & (time <= stop)
        found[channel] = (amplitude(time[inside], plot.voltage("rx").real[inside]),
                          amplitude(time[inside], plot.voltage(f"el_{channel}").real[inside]))
    if not found:
        raise waves.WaveError("no element carried an echo")
    if min(pad for _, pad in found.values()) <= 0:
        raise waves.WaveError("an echo pad shows no signal")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file name in the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        found = gains(rawfile.last(Path(args.folder) / args.raw))
    except (rawfile.RawFileError, waves.WaveError) as error:
        print(f"echo: {error}", file=sys.stderr)
        return 1
    for channel, (rx, pad) in sorted(found.items()):
        print(f"echo on channel {channel}: {rx * 1e3:.2f} mV at rx, {pad * 1e3:.2f} mV at the pad")
    print(f"rx_pct = {min(100 * rx / pad for rx, pad in found.values()):.6g}")
    print(f"echo_channels = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
