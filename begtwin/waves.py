"""Digital events and codes from the converter's transient waveforms."""

import numpy as np


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {column name in lower case: array}."""
    with open(path) as stream:
        header = stream.readline().split()
        if not header or header[0].lower() != "time":
            raise ValueError(f"{path}: the first line must name the columns, time first")
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names, or no rows")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def edges(time, volts, threshold, rising=True):
    """Times where the waveform crosses the threshold in one direction (both for rising=None), interpolated."""
    above = volts > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, volts, when, threshold):
    """Logic level of a waveform at the given instants."""
    return np.interp(when, time, volts) > threshold


def code_at(table, prefix, when, threshold, bits=10):
    """Binary code of the bus PREFIX9..PREFIX0 at each instant."""
    code = np.zeros(len(when), dtype=int)
    for bit in range(bits):
        name = f"{prefix}{bit}".lower()
        if name not in table:
            raise ValueError(f"the waveforms have no column {name}")
        code += level_at(table["time"], table[name], when, threshold).astype(int) << bit
    return code
