import numpy as np
import pytest

from begtwin import calprobe, waves
from test_measure import VDD, synthetic


def with_edges(table, delay_b, slope_b, delay_a=0.0, slope_a=4e9):
    """Top plates that follow a straight differential edge while their channel tracks, and hold after."""
    time = table["time"]
    for name, delay, slope in (("a", delay_a, slope_a), ("b", delay_b, slope_b)):
        falls = waves.edges(time, table[f"phid{name}"], VDD / 2, rising=False)
        diff = np.zeros_like(time)
        for fall in falls:
            window = (time > fall - 12.5e-9) & (time <= fall)
            diff[window] = np.clip(slope * (time[window] - fall - delay), -1.2, 1.2)
            hold = (time > fall) & (time < fall + 30e-9)
            diff[hold] = np.clip(slope * (-delay), -1.2, 1.2)
        table[f"top{name}p"] = 0.6 + diff / 2
        table[f"top{name}n"] = 0.6 - diff / 2
    return table


def probe_codes():
    codes_a = np.arange(12) + 500
    codes_b = np.arange(12) + 700
    return codes_a, codes_b


def test_crossing_slope_and_codes():
    codes_a, codes_b = probe_codes()
    table = with_edges(synthetic(codes_a, codes_b), delay_b=50e-12, slope_b=4e9)
    figures = calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)
    assert figures["crossing_ps_pos"] == pytest.approx(50, abs=1)
    assert figures["slope_v_per_ns_pos"] == pytest.approx(4, rel=0.01)
    # one sample of each channel a setting, in the order of SETTINGS
    assert figures["code_a_pos_0111"] == 500 and figures["code_b_pos_0111"] == 700
    assert figures["code_a_neg_1001"] == 505 and figures["code_b_neg_1001"] == 705


@pytest.mark.parametrize("delay", [-20e-12, 80e-12])
def test_crossing_sign_follows_the_edge(delay):
    codes_a, codes_b = probe_codes()
    table = with_edges(synthetic(codes_a, codes_b), delay_b=delay, slope_b=-3e9)
    figures = calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)
    assert figures["crossing_ps_pos"] == pytest.approx(delay * 1e12, abs=1)
    assert figures["slope_v_per_ns_neg"] == pytest.approx(3, rel=0.01)


def test_a_margins_see_a_clipping_sample():
    codes_a, codes_b = probe_codes()
    # A samples 150 ps before its crossing at 4 V/ns: -0.6 V held, -0.72 V 30 ps earlier, -0.48 V 30 ps later
    table = with_edges(synthetic(codes_a, codes_b), 0.0, 4e9, delay_a=150e-12, slope_a=4e9)
    figures = calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)
    assert figures["a_margin_early_mv"] == pytest.approx(900 - 720, abs=5)
    assert figures["a_margin_late_mv"] == pytest.approx(900 - 480, abs=5)
    table = with_edges(synthetic(codes_a, codes_b), 0.0, 4e9, delay_a=-220e-12, slope_a=4e9)
    figures = calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)
    assert figures["a_margin_late_mv"] < 0 < figures["a_margin_early_mv"]


def test_missing_edge_fails():
    codes_a, codes_b = probe_codes()
    table = with_edges(synthetic(codes_a, codes_b), 0.0, 0.0)
    with pytest.raises(ValueError, match="no calibration edge"):
        calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)


def test_short_record_fails():
    codes_a, codes_b = probe_codes()
    table = with_edges(synthetic(codes_a[:4], codes_b[:4]), 0.0, 4e9)
    with pytest.raises(ValueError, match="no sample"):
        calprobe.measure(table, VDD / 2, 0.0, 50e-9, 0.9)
