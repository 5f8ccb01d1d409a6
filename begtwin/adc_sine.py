"""Figures of the 64-sample sine bench from its waveforms: SNDR and conversion margin."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import conversion, spectrum, waves


def measure(table, threshold, samples, signal_bin, preroll):
    channels = []
    for name in ("a", "b"):
        channels.append(conversion.channel(name.upper(), table["time"], table[f"phid{name}"], table[f"done{name}"],
                                           lambda when, n=name: waves.code_at(table, f"d{n}", when, threshold), threshold))
    margin = conversion.least_margin(channels, samples // 2)
    codes, times = conversion.interleave(*channels)
    if len(codes) < preroll + samples:
        raise ValueError(f"{len(codes)} conversions, fewer than {preroll} of pre-roll and {samples} to measure")
    record = codes[preroll:preroll + samples]
    return {"sndr_db": spectrum.sndr_db(record, signal_bin), "signal_dbfs": spectrum.signal_dbfs(record, signal_bin),
            "conversion_margin_ns": margin * 1e9}, record, times[preroll:preroll + samples]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default $SIGNOFF_DIR/adc_sine.txt)")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--bin", type=int, default=15)
    parser.add_argument("--preroll", type=int, default=4, help="interleaved conversions left out at the start")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    path = Path(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "adc_sine.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    figures, record, times = measure(waves.read_table(path), vdd / 2, args.samples, args.bin, args.preroll)
    np.savetxt(path.with_name("codes.txt"), np.column_stack([times * 1e9, record]), fmt=["%.4f", "%d"],
               header="sampling instant (ns), code")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
