"""Spectrum plot of a sine bench run, from the codes that its post step wrote."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import spectrum


def find_codes(folder):
    found = sorted(Path(folder).rglob("codes.txt"))
    if not found:
        raise FileNotFoundError(f"no codes.txt under {folder}")
    return found[0]


def plot(codes_file, png, signal_bin=15, rate_hz=40e6):
    codes = np.loadtxt(codes_file, ndmin=2)[:, 1]
    power = spectrum.power_spectrum(codes)
    full_scale = (1024 / 2) ** 2 / 2
    frequency = np.arange(len(power)) * rate_hz / len(codes) / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-12) / full_scale), bottom=-110, basefmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"{len(codes)} samples, SNDR {spectrum.sndr_db(codes, signal_bin):.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    plot(find_codes(sys.argv[1]), sys.argv[2])
