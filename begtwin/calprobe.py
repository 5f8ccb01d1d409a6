"""Figures of the calibration probe: codes of both channels, and the edge at the top plates."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import conversion, waves

SETTINGS = [("pos", "0111"), ("pos", "1000"), ("pos", "1001"), ("neg", "0111"), ("neg", "1000"), ("neg", "1001")]
HOLD_S = 0.3e-9           # the first decision switches no capacitor, so the held value is read here
SLOPE_WINDOW_S = 40e-12   # the slope is taken over this span just before the sampling instant
SHIFT_S = 30e-12          # A must stay unclipped with its sampling instant moved this far either way


def differential(table, channel, when):
    return np.interp(when, table["time"], table[f"top{channel}p"]) - np.interp(when, table["time"], table[f"top{channel}n"])


def edge_at(table, channel, instant):
    """Held differential, slope just before the instant, and where the edge crosses zero against the instant."""
    held = differential(table, channel, instant + HOLD_S)
    slope = (differential(table, channel, instant - SLOPE_WINDOW_S / 2) - differential(table, channel, instant - 3 * SLOPE_WINDOW_S / 2)) / SLOPE_WINDOW_S
    if slope == 0:
        raise ValueError(f"channel {channel.upper()}: no calibration edge at {instant * 1e9:.3f} ns")
    return held, slope, -held / slope


def measure(table, threshold, start, segment, full_scale):
    figures = {}
    found = {}
    for name in ("a", "b"):
        one = conversion.from_table(table, name, threshold, after=start)
        ready = waves.code_at(table, f"d{name}", one.done_times + 0.2e-9, threshold)
        for index, setting in enumerate(SETTINGS):
            inside = (one.sample_times > start + index * segment) & (one.sample_times < start + (index + 1) * segment)
            if not inside.any():
                raise ValueError(f"channel {name.upper()} has no sample at {setting}")
            last = np.flatnonzero(inside)[-1]
            found[name, setting] = (one.sample_times[last], int(ready[last]))
    for pol, code in SETTINGS:
        figures[f"code_a_{pol}_{code}"] = found["a", (pol, code)][1]
        figures[f"code_b_{pol}_{code}"] = found["b", (pol, code)][1]
    crossings, slopes, early, late = [], [], [], []
    for pol in ("pos", "neg"):
        instant = found["b", (pol, "1000")][0]
        held, slope, crossing = edge_at(table, "b", instant)
        figures[f"crossing_ps_{pol}"] = crossing * 1e12
        figures[f"slope_v_per_ns_{pol}"] = abs(slope) * 1e-9
        for code in ("0111", "1000", "1001"):
            instant = found["a", (pol, code)][0]
            held, slope, _ = edge_at(table, "a", instant)
            # early: the waveform itself, still tracking; late: straight on from the slope, which only
            # overstates the swing because the RC edge flattens after the instant
            early.append(full_scale - abs(differential(table, "a", instant - SHIFT_S)))
            late.append(full_scale - abs(held + slope * SHIFT_S))
    figures["a_margin_early_mv"] = min(early) * 1e3
    figures["a_margin_late_mv"] = min(late) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default $SIGNOFF_DIR/cal_probe.txt)")
    parser.add_argument("--start", type=float, default=40e-9, help="first segment start (s)")
    parser.add_argument("--segment", type=float, default=50e-9, help="segment length (s)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vref", type=float, default=None)
    args = parser.parse_args(argv)
    path = Path(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "cal_probe.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    vref = args.vref if args.vref is not None else float(os.environ["SIGNOFF_VREF"])
    figures = measure(waves.read_table(path), vdd / 2, args.start, args.segment, vref)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
