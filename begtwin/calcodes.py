"""Codes of both channels under CAL on the whole converter, and the sign of B's polarity difference."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

READ_AFTER_DONE_S = 0.2e-9


def converted(table, channel, threshold, instant, until):
    """Code of the conversion started at the instant, read just after its DONE, which must come before `until`."""
    dones = waves.edges(table["time"], table[f"done{channel}"], threshold, rising=True)
    found = dones[(dones > instant) & (dones < until)]
    if not len(found):
        raise ValueError(f"channel {channel.upper()}: no DONE after the sampling edge at {instant * 1e9:.3f} ns")
    return int(waves.code_at(table, f"d{channel}", np.array([found[0] + READ_AFTER_DONE_S]), threshold)[0])


def measure(table, threshold, after):
    for name in ("time", "phida", "phidb", "donea", "doneb", "pol", "cb3", "cb2", "cb1", "cb0"):
        if name not in table:
            raise ValueError(f"the waveforms have no column {name}")
    time = table["time"]
    falls = {name: waves.edges(time, table[f"phid{name}"], threshold, rising=False) for name in ("a", "b")}
    falls = {name: edges[edges > after] for name, edges in falls.items()}

    # each B sample with the A sample just before it, under the setting present at B's instant
    def next_edge(name, instant):
        later = falls[name][falls[name] > instant]
        return later[0] if len(later) else time[-1]

    settings = {}
    for instant in falls["b"]:
        earlier = falls["a"][falls["a"] < instant]
        if not len(earlier):
            continue
        polarity = "pos" if waves.level_at(time, table["pol"], instant, threshold) else "neg"
        code = "".join("1" if waves.level_at(time, table[f"cb{bit}"], instant, threshold) else "0" for bit in (3, 2, 1, 0))
        settings[polarity, code] = (converted(table, "a", threshold, earlier[-1], next_edge("a", earlier[-1])),
                                    converted(table, "b", threshold, instant, next_edge("b", instant)))
    codes = sorted({code for _, code in settings})
    missing = [(pol, code) for pol in ("pos", "neg") for code in codes if (pol, code) not in settings]
    if len(codes) < 3 or missing:
        raise ValueError(f"need three or more CB codes in both polarities, got {sorted(settings)}")

    figures = {}
    for (polarity, code), (code_a, code_b) in sorted(settings.items()):
        figures[f"code_a_{polarity}_{code}"] = code_a
        figures[f"code_b_{polarity}_{code}"] = code_b
    differences = []
    for code in codes:
        difference = settings["pos", code][1] - settings["neg", code][1]
        figures[f"diff_b_{code}"] = difference
        differences.append(difference)
    # 1 when B's polarity difference takes both signs over the codes, so the crossing lies among them
    figures["sign_change"] = int(min(differences) < 0 < max(differences))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default $SIGNOFF_DIR/cal_codes.txt)")
    parser.add_argument("--after", type=float, default=40e-9, help="first sampling edge that counts (s)")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    path = Path(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "cal_codes.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    for name, value in measure(waves.read_table(path), vdd / 2, args.after).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
