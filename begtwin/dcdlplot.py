"""Datasheet curve of channel B's DCDL delay against its codes, from the model bench's block runs."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model


def tables(folder):
    """Coarse delays at no fine unit, and fine delays at coarse 1000, in ps from the delay at code zero."""
    text = (Path(folder) / "clkcore_dcdl" / "run.log").read_text(errors="replace")
    found, delay = model.dcdl_parameters(text)
    coarse = np.array([found[f"coarse_ps {code}"] for code in range(16)])
    fine = np.array([found[f"fine_ps {count}"] for count in range(9)]) + coarse[8]
    return coarse, fine


def plot(runs, png, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for label, folder in runs:
        coarse, fine = tables(folder)
        left.plot(range(16), coarse, "o-", markersize=3, label=label)
        right.plot(range(9), fine, "o-", markersize=3, label=label)
    left.set_xlabel("CB (FB zero)")
    left.set_ylabel("added delay (ps)")
    right.set_xlabel("fine units (CB 1000)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"channel B sampling delay against code, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a folder that holds clkcore_dcdl/run.log")
    parser.add_argument("--source", default="extracted clock core, model bench block runs")
    args = parser.parse_args(argv)
    runs = [run.split("=", 1) for run in args.runs]
    if any(len(run) != 2 for run in runs):
        parser.error("each run is LABEL=FOLDER")
    plot(runs, args.png, args.source)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
