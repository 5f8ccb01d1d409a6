import numpy as np
import pytest

from begtwin import calcodes
from test_measure import VDD, synthetic

CODES = ["0111", "1000", "1001"]


def with_settings(table, polarity_codes):
    """POL and CB levels that change 10 ns after each B sample (B samples at 37.5 ns, then every 50 ns).

    The record ends before B's sample after the last setting, as the bench's does.
    """
    end = table["time"] < 37.5e-9 + len(polarity_codes) * 50e-9 - 2e-9
    table = {name: values[end] for name, values in table.items()}
    time = table["time"]
    pol = np.zeros_like(time)
    bits = {bit: np.zeros_like(time) for bit in range(4)}
    for index, (polarity, code) in enumerate(polarity_codes):
        begin = -1.0 if index == 0 else 37.5e-9 + (index - 1) * 50e-9 + 10e-9
        inside = time >= begin
        pol[inside] = VDD if polarity == "pos" else 0.0
        for bit in range(4):
            bits[bit][inside] = VDD * int(code[3 - bit])
    table["pol"] = pol
    for bit in range(4):
        table[f"cb{bit}"] = bits[bit]
    return table


def probe(codes_b, order=None):
    order = order or [("pos", code) for code in CODES] + [("neg", code) for code in CODES]
    codes_a = 500 + np.arange(len(codes_b))
    return with_settings(synthetic(codes_a, np.array(codes_b)), order)


def test_codes_and_sign_change():
    # B below mid-scale before the crossing with POL high, above after it; POL low mirrors
    figures = calcodes.measure(probe([490, 505, 520, 534, 519, 504]), VDD / 2, 0.0)
    assert figures["code_b_pos_0111"] == 490 and figures["code_b_neg_1001"] == 504
    assert figures["code_a_pos_0111"] == 500 and figures["code_a_neg_1001"] == 505
    assert [figures[f"diff_b_{code}"] for code in CODES] == [490 - 534, 505 - 519, 520 - 504]
    assert figures["sign_change"] == 1


@pytest.mark.parametrize("codes_b", [[490, 495, 500, 534, 529, 524], [534, 529, 524, 490, 495, 500]])
def test_no_sign_change_in_either_direction(codes_b):
    assert calcodes.measure(probe(codes_b), VDD / 2, 0.0)["sign_change"] == 0


def test_polarity_order_does_not_matter():
    order = [("neg", code) for code in CODES] + [("pos", code) for code in CODES]
    figures = calcodes.measure(probe([534, 519, 504, 490, 505, 520], order), VDD / 2, 0.0)
    assert [figures[f"diff_b_{code}"] for code in CODES] == [490 - 534, 505 - 519, 520 - 504]
    assert figures["sign_change"] == 1


def test_missing_setting_fails():
    order = [("pos", code) for code in CODES] + [("neg", "0111"), ("neg", "1000"), ("neg", "1000")]
    with pytest.raises(ValueError, match="three or more"):
        calcodes.measure(probe([490, 505, 520, 534, 519, 504], order), VDD / 2, 0.0)


def test_missing_done_fails():
    table = with_settings(synthetic(500 + np.arange(6), np.arange(6) + 500, drop=("b", 2)),
                          [("pos", code) for code in CODES] + [("neg", code) for code in CODES])
    with pytest.raises(ValueError, match="no DONE"):
        calcodes.measure(table, VDD / 2, 0.0)


def test_missing_column_fails():
    table = probe([490, 505, 520, 534, 519, 504])
    del table["cb2"]
    with pytest.raises(ValueError, match="cb2"):
        calcodes.measure(table, VDD / 2, 0.0)
