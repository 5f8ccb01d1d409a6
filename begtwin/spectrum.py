"""Coherent spectrum and SNDR of a short code record."""

import numpy as np


def power_spectrum(codes):
    """One-sided power of each bin of a coherent record, DC removed, no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not np.all(np.isfinite(codes)):
        raise ValueError("a record needs at least 8 finite codes")
    spectrum = np.fft.rfft(codes - codes.mean()) / len(codes)
    power = np.abs(spectrum) ** 2
    power[1:len(codes) // 2 + (len(codes) % 2)] *= 2
    return power


def sndr_db(codes, signal_bin):
    """Signal over everything else but DC, for a tone that lands exactly on signal_bin."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < len(power):
        raise ValueError(f"signal bin {signal_bin} is outside the spectrum")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def signal_dbfs(codes, signal_bin, full_scale=1024):
    """Tone amplitude against a full-scale sine of the code range."""
    amplitude = np.sqrt(2 * power_spectrum(codes)[signal_bin])
    return float(20 * np.log10(amplitude / (full_scale / 2)))
