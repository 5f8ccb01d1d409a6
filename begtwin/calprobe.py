"""Figures of the calibration probe: the held differential of both channels against their sampling instants."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

CODES = ["0100", "0111", "1000", "1001", "1100"]
RESET_CODE = "1000"
HOLD_S = 3e-9             # the held differential is read this long after the sampling instant
SHIFT_S = 30e-12          # A must stay unclipped with its sampling instant moved this far either way
COLUMNS = ("time", "phida", "phidb", "topap", "topan", "topbp", "topbn")


def held(table, channel, instant):
    """Top-plate difference of a channel HOLD_S after its sampling instant."""
    when = instant + HOLD_S
    if when > table["time"][-1]:
        raise ValueError(f"channel {channel.upper()}: the record ends before the held value at {when * 1e9:.3f} ns")
    time = table["time"]
    return float(np.interp(when, time, table[f"top{channel}p"]) - np.interp(when, time, table[f"top{channel}n"]))


def crossing(instants, values):
    """Instant where the held differential changes sign, and its slope there (V/s).

    The points are taken in the order of their instants. Between the adjacent pair that changes sign the
    crossing is interpolated; where none does, it is extrapolated from the pair nearest zero.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(instants) < 2 or len(instants) != len(values) or not np.all(np.isfinite(instants)) \
            or not np.all(np.isfinite(values)):
        raise ValueError("a crossing needs two or more finite points")
    order = np.argsort(instants)
    instants, values = instants[order], values[order]
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if len(changes):
        first = changes[0]
    else:
        first = int(np.argmin(np.minimum(np.abs(values[:-1]), np.abs(values[1:]))))
    span = instants[first + 1] - instants[first]
    if span <= 0:
        raise ValueError("two settings sampled at the same instant")
    slope = (values[first + 1] - values[first]) / span
    if slope == 0:
        raise ValueError("no calibration edge: the held differential does not move with the sampling instant")
    return instants[first] - values[first] / slope, slope


def settings(codes):
    return [("pos", code) for code in codes] + [("neg", code) for code in codes]


def samples(table, channel, threshold, start, segment, codes=CODES):
    """Sampling instant of the channel in each setting's window, one falling edge of its phase a window."""
    falls = waves.edges(table["time"], table[f"phid{channel}"], threshold, rising=False)
    found = []
    for index, setting in enumerate(settings(codes)):
        inside = falls[(falls > start + index * segment) & (falls <= start + (index + 1) * segment)]
        if len(inside) != 1:
            raise ValueError(f"channel {channel.upper()}: {len(inside)} sampling edges in the window of {setting}")
        found.append(inside[0])
    return found


def measure(table, threshold, start, segment, full_scale, codes=CODES):
    if RESET_CODE not in codes:
        raise ValueError(f"the settings must include B's reset code {RESET_CODE}")
    every = settings(codes)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"the waveforms have no column {', '.join(missing)}")
    instants = {name: dict(zip(every, samples(table, name, threshold, start, segment, codes))) for name in ("a", "b")}
    figures = {}
    margins = {"early": [], "late": []}
    for pol in ("pos", "neg"):
        # CK is periodic, so each instant counts from the start of its own window
        times = [instants["b"][pol, code] - start - every.index((pol, code)) * segment for code in codes]
        values = [held(table, "b", instants["b"][pol, code]) for code in codes]
        for code, value in zip(codes, values):
            figures[f"held_b_{pol}_{code}_mv"] = value * 1e3
        reference = times[codes.index(RESET_CODE)]
        when, slope = crossing(times, values)
        figures[f"crossing_ps_{pol}"] = (when - reference) * 1e12
        figures[f"slope_v_per_ns_{pol}"] = abs(slope) * 1e-9

        # A and B sample the same lines through matched samplers and arrays, so B's slope stands for A's.
        # The straight line overstates the swing away from the crossing, where the RC edge flattens.
        for code in codes:
            value = held(table, "a", instants["a"][pol, code])
            figures[f"held_a_{pol}_{code}_mv"] = value * 1e3
            margins["early"].append(full_scale - abs(value - slope * SHIFT_S))
            margins["late"].append(full_scale - abs(value + slope * SHIFT_S))
    figures["a_margin_early_mv"] = min(margins["early"]) * 1e3
    figures["a_margin_late_mv"] = min(margins["late"]) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default $SIGNOFF_DIR/cal_probe.txt)")
    parser.add_argument("--start", type=float, default=40e-9, help="first window start (s)")
    parser.add_argument("--segment", type=float, default=50e-9, help="window of one setting (s)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vref", type=float, default=None)
    args = parser.parse_args(argv)
    path = Path(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "cal_probe.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    vref = args.vref if args.vref is not None else float(os.environ["SIGNOFF_VREF"])
    figures = measure(waves.read_table(path), vdd / 2, args.start, args.segment, vref)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
