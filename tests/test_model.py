import numpy as np
import pytest

from begtwin import model


# CDAC
def cdac_log(weights_ff, tops_ff):
    lines = []
    for side in range(4):
        for bit in range(9):
            lines.append(f"weight_{side * 9 + bit} = {weights_ff[side][bit] * 1e-15:.6E}")
        lines.append(f"top_{side} = {tops_ff[side] * 1e-15:.6E}")
    return "\n".join(lines) + "\n"


def binary(unit_ff, msb_error=0.0):
    weights = [unit_ff * 2 ** bit for bit in range(9)]
    weights[8] += msb_error * unit_ff
    return weights


def test_cdac_binary_array_with_parasitic():
    # 511 switched units, one dummy unit and 88.5 units of parasitic on every top plate
    log = cdac_log([binary(3.6)] * 4, [3.6 * 600.5] * 4)
    found = model.cdac_parameters(log)
    for bit in range(9):
        assert found[f"weight_a {bit}"] == pytest.approx(2 ** bit, rel=1e-6)
        assert found[f"weight_b {bit}"] == pytest.approx(2 ** bit, rel=1e-6)
    assert found["dummy_a"] == pytest.approx(89.5, abs=1e-6)
    assert found["dummy_b"] == pytest.approx(89.5, abs=1e-6)


def test_cdac_channels_kept_apart():
    # B's MSB one unit short on both sides, A exact
    short = binary(3.6, msb_error=-1.0)
    log = cdac_log([binary(3.6), binary(3.6), short, short], [3.6 * 600.5] * 4)
    found = model.cdac_parameters(log)
    assert found["weight_a 8"] == pytest.approx(256.0, rel=1e-6)
    assert found["weight_b 8"] == pytest.approx(255.0 * 511 / 510, rel=1e-6)
    assert found["weight_b 8"] < found["weight_a 8"]
    # and the other way round
    log = cdac_log([short, short, binary(3.6), binary(3.6)], [3.6 * 600.5] * 4)
    found = model.cdac_parameters(log)
    assert found["weight_a 8"] < found["weight_b 8"]


def test_cdac_sides_averaged_in_their_own_top_plate():
    # N has twice P's units and twice its top plate: the same ratios, so the same weights
    log = cdac_log([binary(3.6), binary(7.2)] * 2, [3.6 * 600.5, 7.2 * 600.5] * 2)
    found = model.cdac_parameters(log)
    assert found["weight_a 0"] == pytest.approx(1.0, rel=1e-6)
    assert found["dummy_a"] == pytest.approx(89.5, abs=1e-6)


def test_cdac_missing_or_impossible_values_fail():
    log = cdac_log([binary(3.6)] * 4, [3.6 * 600.5] * 4)
    with pytest.raises(ValueError):
        model.cdac_parameters(log.replace("weight_20 =", "weight_x ="))
    with pytest.raises(ValueError):
        model.cdac_parameters(log.replace("top_3 = ", "top_3 = nan\n#"))
    with pytest.raises(ValueError):
        model.cdac_parameters(cdac_log([binary(3.6)] * 4, [3.6 * 400] * 4))


# DCDL
def delay_log(delays_s):
    return "".join(f"delay_{index} = {value:.6E}\n" for index, value in enumerate(delays_s))


def line_delays(coarse_ps=5.0, fine_ps=0.75, start_ps=300.0):
    coarse = [start_ps + coarse_ps * code for code in range(16)]
    fine = [start_ps + coarse_ps * 8 + fine_ps * count for count in range(9)]
    return np.array(coarse + fine + [start_ps + coarse_ps * 15 + fine_ps * 8]) * 1e-12


def test_dcdl_tables_from_the_delay_vector():
    found, delay = model.dcdl_parameters(delay_log(line_delays()))
    assert found["coarse_ps 0"] == pytest.approx(0.0, abs=1e-6)
    assert found["coarse_ps 15"] == pytest.approx(75.0, abs=1e-3)
    assert found["fine_ps 8"] == pytest.approx(6.0, abs=1e-3)
    assert found["fine_ps 1"] == pytest.approx(0.75, abs=1e-3)
    assert delay[0] == pytest.approx(300.0, abs=1e-3)


def test_dcdl_swapped_codes_fail():
    delays = line_delays()
    delays[[3, 4]] = delays[[4, 3]]
    with pytest.raises(ValueError):
        model.dcdl_parameters(delay_log(delays))
    delays = line_delays()
    delays[[20, 21]] = delays[[21, 20]]
    with pytest.raises(ValueError):
        model.dcdl_parameters(delay_log(delays))


def test_dcdl_short_or_missing_table_fails():
    with pytest.raises(ValueError):
        model.dcdl_parameters(delay_log(line_delays()[:25]))
    with pytest.raises(ValueError):
        model.dcdl_parameters(delay_log(line_delays()).replace("delay_7 =", "delay_7 nan"))


# PRINTED FIGURES
def test_figures_take_named_values_and_refuse_missing_ones():
    text = "noise_uv_estimate = 372.5\nskew_ps = -1.25\n"
    assert model.figures(text, ["skew_ps"]) == {"skew_ps": -1.25}
    with pytest.raises(ValueError):
        model.figures(text, ["offset_a_cal_mv"])
    with pytest.raises(ValueError):
        model.figures("skew_ps = nan\n", ["skew_ps"])


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, {"vref": 0.9, "weight_a 8": 255.5, "skew_ps": -1.25})
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    assert lines == ["vref 0.9", "weight_a 8 255.5", "skew_ps -1.25"]


def test_probes_of_an_extracted_cell_are_flattened():
    cells = ".subckt clkcore A B\nC1 xsbp_gate VSS 1f\n.ends\n.subckt comparator INP\nxm1 q INP 0 0 n\n.ends\n"
    deck = "save v(xdut.xsbp.gate) v(xa.q) v(xdut.xsap.gate)"
    assert model.flatten_probes(deck, cells) == "save v(xdut.xsbp_gate) v(xa.q) v(xdut.xsap.gate)"


# SHARED NOMINAL RUNS
NETLIST = """.subckt inner A Y VDD VSS
xm1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt outer A Y VDD VSS
xi A Y VDD VSS
+ inner
.ends
.subckt unused A Y
r1 A Y 1k
.ends
"""


def key(tmp_path, deck, header="* header\n", netlist=NETLIST):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    return model.deck_key(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_deck_key_follows_what_the_deck_reaches(tmp_path):
    deck = "title\nxdut a y vdd 0\n+ outer\n.end\n"
    base = key(tmp_path, deck)
    assert key(tmp_path, deck) == base
    assert key(tmp_path, deck, netlist=NETLIST.replace("r1 A Y 1k", "r1 A Y 2k")) == base
    assert key(tmp_path, deck, netlist=NETLIST.replace("w=1u", "w=2u")) != base
    assert key(tmp_path, deck, header="* other corner\n") != base
    assert key(tmp_path, deck.replace("title", "title 2")) != base


def test_cache_root_is_the_outermost_report_folder(tmp_path):
    main = tmp_path / "begtwin" / "spec" / "model" / "typical"
    fault = tmp_path / "begtwin" / "faults" / "planted" / "run" / "spec" / "model" / "typical"
    main.mkdir(parents=True)
    fault.mkdir(parents=True)
    assert model.cache_root(main) == tmp_path / "begtwin" / "model_blocks"
    assert model.cache_root(fault) == tmp_path / "begtwin" / "model_blocks"


def test_nominal_header_is_the_same_for_every_sample():
    nominal = "* typical\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ\n.option seed=1 reltol=1e-4\n.temp 27\n"
    sample = ("* typical sample 2\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n"
              ".option seed=2 reltol=1e-4\n.temp 27\n")
    assert model.nominal_text(sample) == model.nominal_text(nominal)
    assert "mismatch" not in model.nominal_text(sample)
    assert ".option reltol=1e-4" in model.nominal_text(sample)
    assert model.nominal_text(nominal.replace(".temp 27", ".temp 85")) != model.nominal_text(nominal)
