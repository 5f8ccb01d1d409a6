"""Enable to the first code within 2 LSB of the settled code, from the wake-up bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import conversion, waves

TOLERANCE_LSB = 2
SETTLED_CONVERSIONS = 2


def measure(table, threshold):
    enable = waves.edges(table["time"], table["en"], threshold, rising=True)
    if not len(enable):
        raise ValueError("EN never rises")
    start = enable[0]
    candidates = []
    settled = {}
    for name in ("a", "b"):
        one = conversion.from_table(table, name, threshold, after=start)
        if len(one.codes) <= SETTLED_CONVERSIONS:
            raise ValueError(f"channel {one.name} has {len(one.codes)} conversions after EN, too few to know the settled code")
        # DONE marks the code as ready; read it there, not at the capture edge.
        ready = waves.code_at(table, f"d{name}", one.done_times + 0.2e-9, threshold)
        settled[name] = int(np.median(one.codes[-SETTLED_CONVERSIONS:]))
        good = np.abs(ready - settled[name]) <= TOLERANCE_LSB
        if not good.any():
            raise ValueError(f"channel {one.name} never comes within {TOLERANCE_LSB} LSB of its settled code")
        candidates.append(one.done_times[np.argmax(good)])
    return {"wakeup_ns": (min(candidates) - start) * 1e9, "settled_code_a": settled["a"], "settled_code_b": settled["b"]}


def capture_delay(table, threshold):
    """From EN rising to the synchroniser's output rising: under one CK period when EN made the edge."""
    enable = waves.edges(table["time"], table["en"], threshold, rising=True)
    synced = waves.edges(table["time"], table["ens"], threshold, rising=True)
    if len(enable):
        synced = synced[synced > enable[0]]
    if not len(enable) or not len(synced):
        raise ValueError("EN or the synchroniser output never rises")
    return synced[0] - enable[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default $SIGNOFF_DIR/adc_wakeup.txt)")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    path = Path(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "adc_wakeup.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    table = waves.read_table(path)
    figures = measure(table, vdd / 2)
    figures["capture_ns"] = capture_delay(table, vdd / 2) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
