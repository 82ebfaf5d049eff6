"""Figures of a transmit run: device stress, 1.8 V device voltage and receive node move."""

import argparse
import os
import sys
from pathlib import Path

from . import netlist, rawfile, stress, waves
from . import figures as figures_module

CHANNELS = 8
WINDOW_AFTER_RETURN = 200e-9


def channel_of(plot, request, threshold):
    """The channel whose boost control rises after the request."""
    time = plot.scale.real
    risen = []
    for channel in range(CHANNELS):
        try:
            risen.append((waves.crossing(time, plot.voltage(f"boost_{channel}").real, threshold, True, request), channel))
        except waves.WaveError:
            continue
    if len(risen) != 1:
        raise waves.WaveError(f"{len(risen)} channels boosted after the request; expected one")
    return risen[0][1]


def measure(folder, raw_name, until_end=False):
    folder = Path(folder)
    plot = rawfile.last(folder / raw_name)
    time = plot.scale.real
    threshold = 0.5 * float(plot.voltage("vdd").real[0])
    request = waves.crossing(time, plot.voltage("tx_req").real, threshold, True)
    channel = channel_of(plot, request, threshold)
    if until_end:
        stop = float(time[-1])
        back = None
    else:
        released = waves.crossing(time, plot.voltage(f"boost_{channel}").real, threshold, False, request)
        back = waves.crossing(time, plot.voltage(f"rx_enable_{channel}").real, threshold, True, released)
        stop = back + WINDOW_AFTER_RETURN
        if stop > time[-1]:
            raise waves.WaveError(f"the run ends at {time[-1]:g} s, before the window ends at {stop:g} s")
    devices = netlist.devices(folder / "run.sp")
    ranked = stress.five_volt(devices, plot, request, stop)
    figures = {
        "vgs_max_v": max(item.vgs for item in ranked),
        "vds_max_v": max(item.vds for item in ranked),
    }
    low, low_device, low_time = stress.low_voltage(devices, plot, request, stop)
    figures["low_voltage_max_v"] = low
    if back is not None:
        figures["rx_move_mv"] = 1e3 * waves.largest_move(time, plot.voltage("rx").real, request, stop)
    notes = [f"channel {channel}, window {request * 1e9:.1f} ns to {stop * 1e9:.1f} ns, {len(ranked)} devices of 5 V"]
    for rank, item in enumerate(ranked[:5], 1):
        # extracted devices are numbered, so the terminals name the device
        notes.append(f"stressed {rank}: {item.device} ({' '.join(item.terminals)})"
                     f" vgs {item.vgs:.3f} V at {item.vgs_time * 1e9:.1f} ns,"
                     f" vds {item.vds:.3f} V at {item.vds_time * 1e9:.1f} ns")
    notes.append(f"highest 1.8 V device: {low_device} {low:.3f} V at {low_time * 1e9:.1f} ns")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file name in the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--until-end", action="store_true", help="window from the request to the end of the run")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.folder, args.raw, args.until_end)
    except (rawfile.RawFileError, netlist.NetlistError, waves.WaveError, ValueError) as error:
        print(f"transmit: {error}", file=sys.stderr)
        return 1
    figures_module.emit(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
