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


@dataclasses.dataclass
class Capture:
    name: str
    arrival: np.ndarray         # latest edge of the code or DONE after the CK rising edge ahead of the capture
    release: np.ndarray         # first edge of the code or DONE after the capture edge


def capture_timing(table, name, threshold, after=0.0):
    """How a channel's code and DONE meet the engine's CK, for each conversion that has a capture edge.

    The engine takes a channel's code on the CK rising edge that starts the channel's next track phase, and
    PHA names that channel there. The code's bits and DONE must settle within the period before that edge
    (arrival, from the rising edge one period earlier) and hold until after it (release).
    """
    time = table["time"]
    ck_rises = waves.edges(time, table["ck"], threshold, rising=True)
    if len(ck_rises) < 3:
        raise ValueError("the waveforms hold fewer than three CK rising edges")
    period = np.median(np.diff(ck_rises))
    one = from_table(table, name, threshold, after)
    done_falls = waves.edges(time, table[f"done{name}"], threshold, rising=False)
    bit_edges = []
    for bit in range(10):
        column = f"d{name}{bit}"
        if column not in table:
            raise ValueError(f"the waveforms have no column {column}")
        bit_edges.append(waves.edges(time, table[column], threshold, rising=None))
    bit_edges = np.sort(np.concatenate(bit_edges))
    arrivals, releases = [], []
    for sample, done, track in zip(one.sample_times, one.done_times, one.track_times):
        ahead = ck_rises[ck_rises <= track]
        if not len(ahead) or track - ahead[-1] > period / 2:
            raise ValueError(f"channel {one.name}: no CK rising edge just ahead of the track start at {track * 1e9:.3f} ns")
        capture = ahead[-1]
        if waves.level_at(time, table["pha"], capture, threshold) != (name.lower() == "a"):
            raise ValueError(f"channel {one.name}: PHA does not name the channel at the capture edge {capture * 1e9:.3f} ns")
        launch = capture - period
        settling = bit_edges[(bit_edges > sample) & (bit_edges < capture)]
        arrivals.append(max(done, settling.max() if len(settling) else done) - launch)
        fall = done_falls[done_falls > done]
        if not len(fall) or fall[0] > capture + period:
            if capture + period > time[-1]:
                continue
            raise ValueError(f"channel {one.name}: DONE stays high for a period after the capture edge {capture * 1e9:.3f} ns")
        moved = bit_edges[(bit_edges > capture) & (bit_edges < fall[0])]
        releases.append((moved[0] if len(moved) else fall[0]) - capture)
    return Capture(one.name, np.array(arrivals), np.array(releases))


def phase_timing(table, threshold, after=0.0):
    """Each PHA edge after `after`, from the CK rising edge ahead of it (s)."""
    time = table["time"]
    ck_rises = waves.edges(time, table["ck"], threshold, rising=True)
    moves = waves.edges(time, table["pha"], threshold, rising=None)
    delays = []
    for move in moves[moves > after]:
        ahead = ck_rises[ck_rises < move]
        if len(ahead):
            delays.append(move - ahead[-1])
    if len(delays) < 2:
        raise ValueError("PHA moves fewer than twice after EN")
    return np.array(delays)
