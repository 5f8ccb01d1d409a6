"""Datasheet curves of the calibration from one nominal model run with --curves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from . import modelrun, spectrum

CONVERGENCE_SKEWS_PS = (-25.0, 0.0, 25.0)
CURVE_SKEW_PS = 20.0            # set by the run_curves step of tb/model_bench.sv
CURVE_OFFSET_MV = 5.0
SOURCE = "model at its typical defaults"


def convergence_traces(folder, skews=CONVERGENCE_SKEWS_PS):
    """{initial skew: trace columns} for the sweep's runs at those skews with no added offset difference.

    The skews count from the middle of the sweep, which is the parameter file's own skew.
    """
    sweep = modelrun.read_table(Path(folder) / "sweep.txt", modelrun.SWEEP_COLUMNS)
    trace = modelrun.read_table(Path(folder) / "convergence.txt", modelrun.TRACE_COLUMNS)
    middle = (sweep["skew_ps"].min() + sweep["skew_ps"].max()) / 2
    traces = {}
    for skew in skews:
        near = np.abs(sweep["skew_ps"] - (middle + skew)) < 0.01
        runs = sweep["run"][near & (sweep["offset_difference_mv"] == 0)]
        if len(runs) != 1:
            raise ValueError(f"{folder}: {len(runs)} sweep runs at {skew} ps and 0 mV, expected 1")
        rows = trace["run"] == runs[0]
        if not np.array_equal(trace["iteration"][rows], np.arange(13)):
            raise ValueError(f"{folder}: run {int(runs[0])} has no trace of iterations 0 to 12")
        traces[skew] = {name: values[rows] for name, values in trace.items()}
    return traces


def plot_convergence(folder, png, source=SOURCE):
    traces = convergence_traces(folder)
    figure, (codes, skew) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for (initial, columns), colour in zip(traces.items(), ("C0", "C1", "C2")):
        codes.step(columns["iteration"], columns["cb"], where="post", color=colour, label=f"{initial:+.0f} ps")
        codes.step(columns["iteration"], columns["fine_units"], where="post", color=colour, linestyle="--")
        skew.plot(columns["iteration"], columns["residual_skew_ps"], marker="o", markersize=3, color=colour)
    codes.set_ylabel("CB (solid), FB units (dashed)")
    codes.set_ylim(-0.5, 20)
    codes.legend(title="initial skew", fontsize=8, title_fontsize=8, ncol=3, loc="upper right")
    skew.set_ylabel("B less A (ps)")
    skew.set_xlabel("iteration")
    skew.set_yscale("symlog", linthresh=2)
    skew.set_yticks([-20, -2, 0, 2, 20])
    skew.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    skew.yaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    skew.set_xticks(range(13))
    for axes in (codes, skew):
        axes.grid(alpha=0.3)
    codes.set_title(f"Skew calibration, {source}, noise on", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


def plot_image_spur(folder, png, source=SOURCE):
    full_scale = (1024 / 2) ** 2 / 2
    length = modelrun.RECORD_LENGTH
    frequency = np.arange(length // 2 + 1) * modelrun.RATE_HZ / length / 1e6
    image_bin = length // 2 - modelrun.RECORD_BIN
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    highest = -130.0
    for name, label, colour in (("uncal", "before", "0.6"), ("cal", "after", "C0")):
        codes = modelrun.read_words(Path(folder) / f"curve_{name}.txt", length) / 4
        power = 10 * np.log10(np.maximum(spectrum.power_spectrum(codes), 1e-12) / full_scale)
        image = modelrun.image_spur_dbc(codes, modelrun.RECORD_BIN)
        axes.plot(frequency[1:], power[1:], color=colour, linewidth=0.6,
                  label=f"{label}: image {image:.1f} dBc, SNDR {spectrum.sndr_db(codes, modelrun.RECORD_BIN):.1f} dB")
        axes.plot(frequency[image_bin], power[image_bin] + 3, "v", color=colour, markersize=6)
        highest = max(highest, power[image_bin])
    axes.annotate("image", (frequency[image_bin], highest + 8), ha="left", fontsize=8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(f"{length} points, {CURVE_SKEW_PS:.0f} ps and {CURVE_OFFSET_MV:.0f} mV before calibration, {source}",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    folder, doc = Path(sys.argv[1]), Path(sys.argv[2])
    source = sys.argv[3] if len(sys.argv) > 3 else SOURCE
    plot_convergence(folder, doc / "cal_convergence.png", source)
    plot_image_spur(folder, doc / "image_spur.png", source)
