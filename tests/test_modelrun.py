from pathlib import Path

import numpy as np
import pytest

from begtwin import modelplot, modelrun

LENGTH = modelrun.RECORD_LENGTH
BIN = modelrun.RECORD_BIN
CASES = Path(__file__).parent / "cases"


# SYNTHETIC INTERLEAVED RECORDS

def interleaved(signal_bin=BIN, gain_a=1.0, gain_b=1.0, delay_b_s=0.0, amplitude=1800.0, extra=()):
    """Words of two channels taking turns, A on even samples, each with its own gain, B sampling late.

    extra holds (bin, amplitude) tones added to both channels.
    """
    sample = np.arange(LENGTH)
    instant = sample / modelrun.RATE_HZ + np.where(sample % 2, delay_b_s, 0.0)
    frequency = signal_bin * modelrun.RATE_HZ / LENGTH
    gain = np.where(sample % 2, gain_b, gain_a)
    words = 2048 + amplitude * gain * np.sin(2 * np.pi * frequency * instant + 0.4)
    for tone_bin, tone_amplitude in extra:
        words += tone_amplitude * np.sin(2 * np.pi * tone_bin * sample / LENGTH + 1.1)
    return np.round(words)


def test_record_tone_is_the_nearest_odd_bin_to_9404_khz():
    assert BIN * modelrun.RATE_HZ / LENGTH == 9.404296875e6
    assert BIN % 2 == 1


# Gains 1.01 and 0.99 on alternate samples are a carrier of gain 1 plus (-1)^n times 0.01 of it, and the
# alternating sign moves that part to fs/2 - fin: the image is 20 log10(0.01) = -40 dBc.
def test_gain_mismatch_image_at_minus_40_dbc():
    assert modelrun.image_spur_dbc(interleaved(gain_a=1.01, gain_b=0.99), BIN) == pytest.approx(-40.0, abs=0.5)


def test_twice_the_gain_mismatch_reads_6_db_higher():
    small = modelrun.image_spur_dbc(interleaved(gain_a=1.01, gain_b=0.99), BIN)
    large = modelrun.image_spur_dbc(interleaved(gain_a=1.02, gain_b=0.98), BIN)
    assert large == pytest.approx(-33.98, abs=0.5)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_tones_beside_the_image_are_not_read():
    # -30 dBc one bin above the image and -35 dBc one bin below it
    beside = [(LENGTH // 2 - BIN + 1, 1800 * 10 ** (-30 / 20)), (LENGTH // 2 - BIN - 1, 1800 * 10 ** (-35 / 20))]
    record = interleaved(gain_a=1.01, gain_b=0.99, extra=beside)
    assert modelrun.image_spur_dbc(record, BIN) == pytest.approx(-40.0, abs=0.5)


# A half skew of dt either way gives each sample a phase error of pi f dt with alternating sign, so the image
# is pi f dt of the carrier: 20 log10(pi * 9.404296875 MHz * 20 ps) = -64.57 dBc.
def test_skew_image_of_20_ps():
    record = interleaved(delay_b_s=20e-12)
    assert modelrun.image_spur_dbc(record, BIN) == pytest.approx(-64.57, abs=0.5)


def test_image_below_the_tone():
    record = interleaved(signal_bin=LENGTH // 2 - BIN, gain_a=1.01, gain_b=0.99)
    assert modelrun.image_spur_dbc(record, LENGTH // 2 - BIN) == pytest.approx(-40.0, abs=0.5)


def test_image_needs_a_tone_apart_from_it():
    with pytest.raises(ValueError):
        modelrun.image_spur_dbc(interleaved(), LENGTH // 4)
    with pytest.raises(ValueError):
        modelrun.image_spur_dbc(np.full(LENGTH, 2048.0), BIN)
    with pytest.raises(ValueError):
        modelrun.image_spur_dbc(interleaved(), LENGTH // 2 + 5)


# WORD FILES

def write_words(path, words, channels=None):
    if channels is None:
        channels = np.arange(len(words)) % 2
    lines = ["# channel word"] + [f"{channel} {word}" for channel, word in zip(channels, words)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_words_are_read_back(tmp_path):
    record = interleaved(gain_a=1.01, gain_b=0.99).astype(int)
    words = modelrun.read_words(write_words(tmp_path / "record_cal.txt", record), LENGTH)
    assert np.array_equal(words, record)


def test_missing_or_garbled_word_files_fail(tmp_path):
    record = interleaved().astype(int)
    with pytest.raises(OSError):
        modelrun.read_words(tmp_path / "absent.txt", LENGTH)
    garbled = {
        "short": (record[:-1], None),
        "same_channel_twice": (record, np.zeros(LENGTH, dtype=int)),
        "over_range": (np.where(np.arange(LENGTH) == 7, 4096, record), None),
    }
    for name, (words, channels) in garbled.items():
        with pytest.raises(ValueError):
            modelrun.read_words(write_words(tmp_path / f"{name}.txt", words, channels), LENGTH)
    (tmp_path / "text.txt").write_text("# channel word\n0 12\n1 x3\n" * (LENGTH // 2))
    with pytest.raises(ValueError):
        modelrun.read_words(tmp_path / "text.txt", LENGTH)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        modelrun.read_words(tmp_path / "empty.txt", LENGTH)


def test_missing_record_file_fails(tmp_path):
    write_words(tmp_path / "record_cal.txt", interleaved().astype(int))
    with pytest.raises(OSError):
        modelrun.record_figures(tmp_path, "record")


# SWEEP

def sweep_file(path, rows):
    lines = ["# " + " ".join(modelrun.SWEEP_COLUMNS)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_row(run, residual_skew, residual_offset, conversions_a, conversions_b):
    return [run, -30.0, 0.0, 8, 4, residual_skew, 0.25, residual_offset, conversions_a, conversions_b]


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_worsts_in_both_orders(tmp_path, order):
    rows = [sweep_row(1, 0.5, 0.3, 216, 218), sweep_row(2, -0.9, -0.4, 220, 216)][::order]
    table = modelrun.read_table(sweep_file(tmp_path / "sweep.txt", rows), modelrun.SWEEP_COLUMNS, 2)
    figures = modelrun.sweep_figures(table)
    assert figures["residual_skew_ps"] == pytest.approx(0.9)
    assert figures["offset_residual_lsb"] == pytest.approx(0.4)
    assert figures["cal_conversions"] == 220


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_conversions_worst_of_either_channel(tmp_path, order):
    rows = [sweep_row(1, 0.1, 0.1, 216, 222), sweep_row(2, 0.1, 0.1, 218, 216)][::order]
    table = modelrun.read_table(sweep_file(tmp_path / "sweep.txt", rows), modelrun.SWEEP_COLUMNS, 2)
    assert modelrun.sweep_figures(table)["cal_conversions"] == 222


def test_missing_short_or_garbled_sweep_fails(tmp_path):
    rows = [sweep_row(1, 0.5, 0.3, 216, 216), sweep_row(2, -0.9, -0.4, 216, 216)]
    with pytest.raises(OSError):
        modelrun.read_table(tmp_path / "absent.txt", modelrun.SWEEP_COLUMNS, 2)
    with pytest.raises(ValueError):
        modelrun.read_table(sweep_file(tmp_path / "short.txt", rows[:1]), modelrun.SWEEP_COLUMNS, 2)
    (tmp_path / "no_header.txt").write_text("1 -30.0 0.0 8 4 0.5 0.25 0.3 216 216\n")
    with pytest.raises(ValueError):
        modelrun.read_table(tmp_path / "no_header.txt", modelrun.SWEEP_COLUMNS)
    rows[1][5] = "nan"
    with pytest.raises(ValueError):
        modelrun.read_table(sweep_file(tmp_path / "nan.txt", rows), modelrun.SWEEP_COLUMNS, 2)
    rows[1][5] = "0.9x"
    with pytest.raises(ValueError):
        modelrun.read_table(sweep_file(tmp_path / "text.txt", rows), modelrun.SWEEP_COLUMNS, 2)


def test_sweep_is_241_skews_at_3_offsets():
    assert modelrun.sweep_runs() == 241 * 3


# SHORT RECORD

def test_short_record_settings_from_the_sine_deck():
    settings = modelrun.sine_deck_settings()
    assert settings == {"nrec": 64, "bin": 15, "rate": 40e6, "preroll": 2}


def test_deck_without_pre_roll_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.2 vref=0.9\n.param rate=40e6 nrec=64 bin=15 fin={bin/nrec*rate}\n")
    with pytest.raises(ValueError):
        modelrun.sine_deck_settings(deck)


# ICARUS RUNS

def test_sample_run_prints_the_record_figures(tmp_path, capsys):
    assert modelrun.main(["--parameters", str(CASES / "model/parameters.txt"), "--dir", str(tmp_path), "--sample"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert sorted(figures) == ["image_spur_dbc", "image_spur_uncal_dbc", "sndr_db"]
    assert 50 < float(figures["sndr_db"]) < 62
    assert float(figures["image_spur_dbc"]) < -60


@pytest.mark.parametrize("name", ["absent.txt", "unknown_name.txt"])
def test_missing_or_refused_parameter_file_fails(tmp_path, capsys, name):
    assert modelrun.main(["--parameters", str(CASES / "model" / name), "--dir", str(tmp_path), "--sample"]) == 1
    assert capsys.readouterr().out == ""


# CONVERGENCE CURVES

def trace_file(path, runs):
    lines = ["# " + " ".join(modelrun.TRACE_COLUMNS)]
    for run in runs:
        lines += [f"{run} {iteration} 8 0 {run + iteration / 10}" for iteration in range(13)]
    path.write_text("\n".join(lines) + "\n")


def test_convergence_traces_are_those_of_their_skews(tmp_path):
    rows = [[run, skew, offset] + [8, 4, 0.1, 0.0, 0.1, 216, 216]
            for run, (offset, skew) in enumerate([(-10.0, 0.0), (0.0, -25.0), (0.0, 0.0), (0.0, 25.0)], 1)]
    sweep_file(tmp_path / "sweep.txt", rows)
    trace_file(tmp_path / "convergence.txt", [1, 2, 3, 4])
    traces = modelplot.convergence_traces(tmp_path)
    assert [traces[skew]["run"][0] for skew in (-25.0, 0.0, 25.0)] == [2, 3, 4]
    assert traces[0.0]["residual_skew_ps"][12] == pytest.approx(4.2)


def test_convergence_trace_cut_short_fails(tmp_path):
    rows = [[run, skew, 0.0] + [8, 4, 0.1, 0.0, 0.1, 216, 216] for run, skew in enumerate([-25.0, 0.0, 25.0], 1)]
    sweep_file(tmp_path / "sweep.txt", rows)
    trace_file(tmp_path / "convergence.txt", [1, 2])
    with pytest.raises(ValueError):
        modelplot.convergence_traces(tmp_path)
