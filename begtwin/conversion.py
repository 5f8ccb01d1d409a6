"""Conversions of one channel: sampling edges, DONE, margin and captured codes."""

import dataclasses

import numpy as np

from . import waves

LEAST_CONVERSIONS = 32


@dataclasses.dataclass
class Channel:
    name: str
    sample_times: np.ndarray    # sampling edges that have a following track start
    done_times: np.ndarray      # first DONE after each of them
    track_times: np.ndarray     # the channel's next track start after each of them
    codes: np.ndarray           # code captured at that track start

    @property
    def margins(self):
        return self.track_times - self.done_times


def channel(name, time, phase, done, bus_code, threshold, after=0.0):
    """Read a channel's conversions from its delayed track clock (high tracks), DONE and code reader.

    Every sampling edge (falling phase) after `after` that is followed by a track start counts. Each must have
    a DONE rising edge before its next sampling edge, or the record is rejected: a DONE that never comes is a
    failed conversion, never a skipped one.
    """
    falls = waves.edges(time, phase, threshold, rising=False)
    rises = waves.edges(time, phase, threshold, rising=True)
    dones = waves.edges(time, done, threshold, rising=True)
    samples, finished, tracks = [], [], []
    for index, fall in enumerate(falls):
        if fall < after:
            continue
        following = rises[rises > fall]
        if not len(following):
            break
        limit = falls[index + 1] if index + 1 < len(falls) else time[-1]
        first = dones[(dones > fall) & (dones < limit)]
        if not len(first):
            raise ValueError(f"channel {name}: no DONE after the sampling edge at {fall * 1e9:.3f} ns")
        samples.append(fall)
        finished.append(first[0])
        tracks.append(following[0])
    tracks = np.array(tracks)
    return Channel(name, np.array(samples), np.array(finished), tracks, bus_code(tracks) if len(tracks) else np.array([], dtype=int))


def from_table(table, name, threshold, after=0.0):
    """Channel NAME (a or b) of a waveform table with columns phidNAME, doneNAME and dNAME9..dNAME0."""
    return channel(name.upper(), table["time"], table[f"phid{name}"], table[f"done{name}"],
                   lambda when: waves.code_at(table, f"d{name}", when, threshold), threshold, after)


def interleave(*channels):
    """Codes of all channels in the order of their sampling instants, with those instants and the channels."""
    times = np.concatenate([one.sample_times for one in channels])
    codes = np.concatenate([one.codes for one in channels])
    names = np.concatenate([np.full(len(one.codes), one.name) for one in channels])
    order = np.argsort(times, kind="stable")
    return codes[order], times[order], names[order]
