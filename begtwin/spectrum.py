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


def tone_fit(indices, codes, cycles_per_sample):
    """Least-squares DC, amplitude and phase of a tone of known frequency, and the rms residual.

    The model is dc + amplitude * sin(2 pi f n + phase) at the record indices n, f in cycles a sample.
    """
    indices = np.asarray(indices, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 8 or len(indices) != len(codes) or not np.all(np.isfinite(codes)):
        raise ValueError("a tone fit needs at least 8 finite codes, one at each index")
    angle = 2 * np.pi * cycles_per_sample * indices
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (dc, sine, cosine), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ np.array([dc, sine, cosine])
    return dc, float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(np.sqrt(np.mean(residual ** 2)))


def channel_fits(record, names, signal_bin, period):
    """Each channel's own sine fit on its share of an interleaved coherent record.

    names gives the channel of each sample. Gain and offset of B are against A; skew is B's sampling instant
    less its nominal one, less A's (positive when B samples late), from the phases of the two fits.
    """
    record = np.asarray(record, dtype=float)
    names = np.asarray(names)
    if len(names) != len(record) or set(names.tolist()) != {"A", "B"}:
        raise ValueError("every sample needs its channel, A or B, and both channels must be there")
    frequency = signal_bin / len(record)
    fits = {name: tone_fit(np.flatnonzero(names == name), record[names == name], frequency) for name in ("A", "B")}
    (dc_a, amplitude_a, phase_a, residual_a), (dc_b, amplitude_b, phase_b, residual_b) = fits["A"], fits["B"]
    turn = (phase_b - phase_a + np.pi) % (2 * np.pi) - np.pi
    return {"amplitude_a_lsb": amplitude_a, "amplitude_b_lsb": amplitude_b,
            "gain_error_pct": (amplitude_b / amplitude_a - 1) * 100, "offset_a_lsb": dc_a - 511.5,
            "offset_b_lsb": dc_b - 511.5, "skew_ps": turn / (2 * np.pi * frequency) * period * 1e12,
            "residual_a_lsb": residual_a, "residual_b_lsb": residual_b}


def sndr_with_noise_db(codes, signal_bin, noise_lsb):
    """SNDR of the record with white noise of the given rms (LSB) added to everything but the signal."""
    power = power_spectrum(codes)
    signal = power[signal_bin]
    rest = power[1:].sum() - signal + noise_lsb ** 2
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal, or nothing else to compare it with")
    return float(10 * np.log10(signal / rest))
