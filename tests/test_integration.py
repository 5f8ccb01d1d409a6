import numpy as np
import pytest

from begtwin import integration

OPTION = "method=trap trtol=7"


def log(codes, residues, method="TRAPEZOIDAL", trtol=7.0, instants=None):
    lines = ["Transient timepoints = 3650", "Rejected timepoints = 1025", "Transient iterations = 20000",
             "Total analysis time (seconds) = 127.9", "Transient load time = 90.1",
             f"Integration Method = {method}", f"trtol = {trtol:.6f}"]
    for index, code in enumerate(codes):
        lines.append(f"conversion {index} {code}")
        for evaluation in range(10):
            instant = instants[index][evaluation] if instants is not None else 13 + 50 * index + 1.4 * evaluation
            lines.append(f"evaluation {index} {evaluation + 1} {instant} {residues[index][evaluation]}")
    return "\n".join(lines) + "\n"


def record(count=3, seed=1):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 1024, count), np.round(generator.normal(0, 5, (count, 10)), 4)


def test_parse_reads_codes_residues_and_statistics():
    codes, residues = record()
    parsed_codes, parsed_residues, statistics = integration.parse_log(log(codes, residues), OPTION, 3)
    assert parsed_codes.tolist() == codes.tolist()
    assert np.allclose(parsed_residues, residues)
    assert statistics["timepoints"] == 3650 and statistics["rejected"] == 1025


def test_parse_fails_on_the_wrong_setting_a_missing_conversion_or_a_repeated_instant():
    codes, residues = record()
    with pytest.raises(ValueError):
        integration.parse_log(log(codes, residues, method="GEARS"), OPTION, 3)
    with pytest.raises(ValueError):
        integration.parse_log(log(codes, residues, trtol=20.0), OPTION, 3)
    with pytest.raises(ValueError):
        integration.parse_log(log(codes[:2], residues[:2]), OPTION, 3)
    stuck = [[13 + 50 * index + 1.4 * evaluation for evaluation in range(10)] for index in range(3)]
    stuck[1][5] = stuck[1][4]
    with pytest.raises(ValueError):
        integration.parse_log(log(codes, residues, instants=stuck), OPTION, 3)
    with pytest.raises(ValueError):
        integration.parse_log(log(codes, residues).replace("Transient timepoints", "Timepoints"), OPTION, 3)


def test_compare_counts_codes_and_the_worst_residue_in_both_orders():
    codes, residues = record()
    other_codes, other_residues = codes.copy(), residues.copy()
    other_codes[2] += 1
    other_residues[1, 9] += 0.25
    other_residues[0, 3] -= 0.5
    forward = integration.compare((codes, residues), (other_codes, other_residues))
    backward = integration.compare((other_codes, other_residues), (codes, residues))
    assert forward["code_mismatches"] == backward["code_mismatches"] == 1
    assert forward["residue_error_mv"] == pytest.approx(0.5) and backward["residue_error_mv"] == pytest.approx(0.5)
    assert integration.compare((codes, residues), (codes, residues))["code_mismatches"] == 0


def test_compare_counts_hard_decisions_of_the_reference():
    codes, residues = record()
    residues[:] = 10.0
    residues[0, 9], residues[1, 9], residues[2, 9] = 0.1, -1.0, 2.0
    figures = integration.compare((codes, residues), (codes, residues))
    assert figures["decisions_under_lsb"] == 2
    assert figures["decisions_under_eighth"] == 1


def test_setting_deck_puts_the_option_and_the_largest_step_in(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.option noacct\n.control\ntran 50p 663n 0 200p uic\n.endc\n.end\n")
    text = integration.setting_deck(deck, "header.spice", "cells.spice", OPTION, "5p")
    assert ".option noacct\n.option method=trap trtol=7\n" in text
    assert "tran 50p 663n 0 5p uic" in text and "200p" not in text
    deck.write_text("title\n.control\ntran 50p 663n 0 200p uic\n.endc\n.end\n")
    with pytest.raises(ValueError):
        integration.setting_deck(deck, "header.spice", "cells.spice", OPTION, "5p")


# CPU TABLE

def test_cpu_summary_adds_up_by_bench_and_fails_on_a_garbled_table(tmp_path):
    from begtwin import cpu
    rows = [("ngspice", 600.0, "/c/build/signoff/begtwin/spec/adc_sine/typical/segment0"),
            ("ngspice", 300.0, "/c/build/signoff/begtwin/spec/cdac/typical/sample3"),
            ("ngspice", 900.0, "/c/build/signoff/begtwin/spec/adc_sine/slow/segment1"),
            ("openroad", 120.0, "/c/build/engine_layout")]
    totals = cpu.summary(rows)
    assert list(totals) == ["adc_sine", "cdac", "(openroad)"]
    assert totals["adc_sine"] == [1500.0, 2]
    table = tmp_path / "cpu.tsv"
    table.write_text("pid\tcommand\tcpu_s\tfolder\n1\tngspice\t60.0\t/c/spec/cdac/typical\n")
    assert cpu.read_rows(table) == [("ngspice", 60.0, "/c/spec/cdac/typical")]
    table.write_text("1 ngspice 60.0\n")
    with pytest.raises(ValueError):
        cpu.read_rows(table)


def test_a_run_that_the_simulator_gave_up_on_is_told_apart():
    codes, residues = record()
    text = "doAnalyses: TRAN:  Timestep too small; time = 5.19e-07: trouble with node \"vrefl\"\n" + log(codes, residues)
    with pytest.raises(integration.Aborted):
        integration.parse_log(text, OPTION, 3)
