import numpy as np
import pytest

from begtwin import calprobe, waves

VDD = 1.2
STEP = 1e-12
START = 40e-9
SEGMENT = 50e-9
FULL_SCALE = 0.9
COARSE = 5e-12           # instant step of one coarse code


def instant_of(channel, index, code):
    """A samples 10 ns into each window at its fixed code, B 35 ns in, moved by its coarse code."""
    base = START + index * SEGMENT
    if channel == "a":
        return base + 10e-9 + 0.4e-12
    return base + 35e-9 + (int(code, 2) - 8) * COARSE


def probe_table(crossing_b, slope_b, held_a):
    """Held top plates of both channels: B on a straight edge through crossing_b (s, from its instant at 1000)
    with slope_b (V/s, POL high; POL low is its negative), A at the given held values, one a setting."""
    time = np.arange(0, START + len(calprobe.settings(calprobe.CODES)) * SEGMENT, STEP)
    table = {"time": time}
    for channel in ("a", "b"):
        phase = np.zeros_like(time)
        diff = np.zeros_like(time)
        instants = [instant_of(channel, index, code) for index, (_, code) in enumerate(calprobe.settings(calprobe.CODES))]
        for index, ((pol, code), instant) in enumerate(zip(calprobe.settings(calprobe.CODES), instants)):
            # phase high for the 12.5 ns of track, 20 ps ramp centred on the instant
            rise = (time > instant - 12.5e-9) & (time <= instant - 10e-12)
            phase[rise] = VDD
            ramp = (time > instant - 10e-12) & (time < instant + 10e-12)
            phase[ramp] = VDD * (instant + 10e-12 - time[ramp]) / 20e-12
            until = instants[index + 1] if index + 1 < len(instants) else time[-1] + STEP
            hold = (time >= instant) & (time < until)
            if channel == "a":
                diff[hold] = held_a[index]
            else:
                sign = 1 if pol == "pos" else -1
                reference = instant_of("b", index, "1000")
                diff[hold] = sign * slope_b * (instant - reference - crossing_b)
        table[f"phid{channel}"] = phase
        table[f"top{channel}p"] = 0.6 + diff / 2
        table[f"top{channel}n"] = 0.6 - diff / 2
    return table


def measure(table):
    return calprobe.measure(table, VDD / 2, START, SEGMENT, FULL_SCALE)


# CROSSING AND SLOPE

@pytest.mark.parametrize("crossing_ps", [50.0, 2.5, -20.0])
def test_crossing_and_slope_of_a_known_edge(crossing_ps):
    figures = measure(probe_table(crossing_ps * 1e-12, 3e9, [0.1] * 10))
    for pol in ("pos", "neg"):
        assert figures[f"crossing_ps_{pol}"] == pytest.approx(crossing_ps, abs=0.2)
        assert figures[f"slope_v_per_ns_{pol}"] == pytest.approx(3.0, rel=0.01)


def test_held_values_keep_their_sign():
    figures = measure(probe_table(50e-12, 3e9, [0.1] * 10))
    # B at 1000 samples 50 ps before the crossing, so POL high holds -150 mV and POL low +150 mV
    assert figures["held_b_pos_1000_mv"] == pytest.approx(-150, abs=0.5)
    assert figures["held_b_neg_1000_mv"] == pytest.approx(150, abs=0.5)


def test_crossing_ignores_the_order_of_the_points():
    instants = [0.0, 5e-12, 10e-12]
    values = [-0.0225, -0.0075, 0.0075]
    forward = calprobe.crossing(instants, values)
    backward = calprobe.crossing(instants[::-1], values[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(7.5e-12)
    assert forward[1] == pytest.approx(3e9)


# A MARGINS

@pytest.mark.parametrize("held_a", [[0.2, 0.5, 0.3, 0.25, 0.1, -0.1, -0.2, -0.3, -0.15, -0.2],
                                    [-0.3, -0.2, -0.1, -0.15, -0.2, 0.3, 0.5, 0.2, 0.25, 0.1]])
def test_a_margin_is_the_worst_setting_in_either_order(held_a):
    figures = measure(probe_table(0.0, 4e9, held_a))
    # 30 ps at 4 V/ns moves the held value by 120 mV; the worst is 0.5 V in whichever polarity holds it
    worst = 500.0
    pol_of_worst = "pos" if 0.5 in held_a[:5] else "neg"
    sign = 1 if pol_of_worst == "pos" else -1
    assert figures["a_margin_late_mv"] == pytest.approx(900 - (worst + sign * 120), abs=0.5)
    assert figures["a_margin_early_mv"] == pytest.approx(900 - (worst - sign * 120), abs=0.5)


def test_a_past_full_scale_has_negative_margin():
    figures = measure(probe_table(0.0, 4e9, [0.85] * 5 + [-0.85] * 5))
    assert figures["a_margin_late_mv"] == pytest.approx(900 - 970, abs=0.5)
    assert figures["a_margin_early_mv"] == pytest.approx(900 - 730, abs=0.5)


# BROKEN INPUT

def test_flat_edge_fails():
    with pytest.raises(ValueError, match="no calibration edge"):
        measure(probe_table(0.0, 0.0, [0.1] * 10))


def test_missing_column_fails():
    table = probe_table(0.0, 3e9, [0.1] * 10)
    del table["topbn"]
    with pytest.raises(ValueError, match="topbn"):
        measure(table)


def test_missing_sampling_edge_fails():
    table = probe_table(0.0, 3e9, [0.1] * 10)
    window = (table["time"] > START + 4 * SEGMENT) & (table["time"] < START + 5 * SEGMENT)
    table["phidb"][window] = 0.0
    with pytest.raises(ValueError, match="0 sampling edges"):
        measure(table)


def test_short_record_fails():
    table = probe_table(0.0, 3e9, [0.1] * 10)
    cut = table["time"] < instant_of("b", len(calprobe.settings(calprobe.CODES)) - 1, "1100") + 1e-9
    with pytest.raises(ValueError, match="ends before"):
        measure({name: values[cut] for name, values in table.items()})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cal_probe.txt"
    path.write_text("time phida phidb topap topan topbp topbn\n0 0 0 0.6 0.6 0.6 0.6\n1e-12 0 0 0.6 nonsense\n")
    with pytest.raises(ValueError):
        waves.read_table(path)


def test_nan_points_fail():
    with pytest.raises(ValueError, match="finite"):
        calprobe.crossing([0.0, 5e-12, np.nan], [0.1, 0.2, 0.3])
