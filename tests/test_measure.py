from pathlib import Path

import numpy as np
import pytest

from begtwin import conversion, sdc, segments, spectrum, waves, wakeup

VDD = 1.2
CASES = Path(__file__).parent / "cases"
STEP = 20e-12


# SPECTRUM

def tone(count, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_sndr_of_two_tones_is_their_power_ratio():
    record = 512 + tone(64, 15, 400) + tone(64, 7, 4)
    assert spectrum.sndr_db(record, 15) == pytest.approx(40.0, abs=0.01)


def test_sndr_tells_a_factor_of_two_in_the_error():
    small = 512 + tone(64, 15, 400) + tone(64, 7, 4)
    large = 512 + tone(64, 15, 400) + tone(64, 7, 8)
    assert spectrum.sndr_db(small, 15) - spectrum.sndr_db(large, 15) == pytest.approx(6.02, abs=0.01)


def test_ideal_ten_bit_sine_at_minus_one_dbfs():
    record = np.round(511.5 + tone(64, 15, 512 * 10 ** (-1 / 20)))
    assert 58 < spectrum.sndr_db(record, 15) < 64
    assert spectrum.signal_dbfs(record, 15) == pytest.approx(-1, abs=0.05)


def test_wrong_bin_and_garbage_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(64, 512.0), 15)
    with pytest.raises(ValueError):
        spectrum.sndr_db([1.0, 2.0, np.nan] * 8, 3)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.arange(64.0), 40)


# SYNTHETIC CONVERTER WAVEFORMS

def square(time, starts, width):
    volts = np.zeros_like(time)
    for start in starts:
        volts[(time >= start) & (time < start + width)] = VDD
    return volts


def synthetic(codes_a, codes_b, late=None, drop=None, swap_done=False):
    """Two channels at 20 MS/s each, interleaved: A tracks 0 to 12.5 ns, B 25 to 37.5 ns, and so on.

    CK rises 1 ns ahead of each track start and PHA moves 13.5 ns after each CK rise. Each DONE comes 30 ns
    after its sampling edge, so the margin is 7.5 ns and the code arrives 18.5 ns after the CK rise ahead
    of its capture, and DONE falls 0.8 ns after the capture edge. `late` = (channel, index, ns) moves one
    DONE later, `drop` = (channel, index) removes one.
    """
    count = len(codes_a)
    end = count * 50e-9 + 40e-9
    time = np.arange(0, end, STEP)
    table = {"time": time}
    table["ck"] = square(time, -1e-9 + 25e-9 * np.arange(2 * count + 3), 12.5e-9)
    table["pha"] = square(time, -12.5e-9 + 50e-9 * np.arange(count + 2), 25e-9)
    for name, offset, codes in (("a", 0.0, codes_a), ("b", 25e-9, codes_b)):
        tracks = offset + 50e-9 * np.arange(count + 1)
        table[f"phid{name}"] = square(time, tracks, 12.5e-9)
        done_starts = []
        for index in range(count):
            delay = 30e-9
            if late and late[0] == name and late[1] == index:
                delay += late[2] * 1e-9
            if drop and drop[0] == name and drop[1] == index:
                continue
            done_starts.append(tracks[index] + 12.5e-9 + delay)
        table[f"done{name}"] = square(time, done_starts, 7.3e-9)
        for bit in range(10):
            volts = np.zeros_like(time)
            for index, code in enumerate(codes):
                begin = tracks[index] + 12.5e-9 + 30e-9
                volts[(time >= begin) & (time < begin + 20e-9)] = VDD * ((code >> bit) & 1)
            table[f"d{name}{bit}"] = volts
    if swap_done:
        table["donea"], table["doneb"] = table["doneb"], table["donea"]
    return table


def sine_codes(count=68, cycles=15, samples=64):
    index = np.arange(count)
    return np.round(511.5 + 512 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles * index / samples + 0.2)).astype(int)


# CONVERSIONS

def test_codes_and_margin_of_a_clean_record():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    figures, record = segments.measure([table], VDD / 2, 64, 4, 15)
    assert list(record) == list(codes[4:68])
    assert figures["conversion_margin_ns"] == pytest.approx(7.5, abs=0.05)
    assert figures["sndr_db"] > 58


def test_late_done_gives_negative_margin():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2], late=("b", 5, 8.0))
    figures, _ = segments.measure([table], VDD / 2, 64, 4, 15)
    assert figures["conversion_margin_ns"] == pytest.approx(-0.5, abs=0.05)


@pytest.mark.parametrize("late_a, late_b", [(1.0, 3.0), (3.0, 1.0)])
def test_least_margin_is_the_worst_in_either_order(late_a, late_b):
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2], late=("a", 3, late_a))
    table["doneb"] = synthetic(codes[0::2], codes[1::2], late=("b", 7, late_b))["doneb"]
    margin = segments.measure([table], VDD / 2, 64, 4, 15)[0]["conversion_margin_ns"]
    assert margin == pytest.approx(7.5 - max(late_a, late_b), abs=0.05)


def test_missing_done_fails():
    codes = sine_codes()
    with pytest.raises(ValueError, match="no DONE"):
        segments.measure([synthetic(codes[0::2], codes[1::2], drop=("a", 10))], VDD / 2, 64, 4, 15)


def test_too_few_conversions_fail():
    codes = sine_codes(count=40)
    with pytest.raises(ValueError):
        segments.measure([synthetic(codes[0::2], codes[1::2])], VDD / 2, 64, 4, 15)


def test_channel_order_follows_sampling_instants():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    time = table["time"]
    reader = {name: (lambda when, n=name: waves.code_at(table, f"d{n}", when, VDD / 2)) for name in "ab"}
    a = conversion.channel("A", time, table["phida"], table["donea"], reader["a"], VDD / 2)
    b = conversion.channel("B", time, table["phidb"], table["doneb"], reader["b"], VDD / 2)
    forward, _, _ = conversion.interleave(a, b)
    backward, _, _ = conversion.interleave(b, a)
    assert list(forward) == list(backward) == list(codes)


def test_swapped_channel_codes_spoil_the_spectrum():
    codes = sine_codes()
    good = segments.measure([synthetic(codes[0::2], codes[1::2])], VDD / 2, 64, 4, 15)[0]["sndr_db"]
    swapped = segments.measure([synthetic(codes[1::2], codes[0::2])], VDD / 2, 64, 4, 15)[0]["sndr_db"]
    assert good > 58 and swapped < 20


# ENGINE INPUT TIMING

DELAYS = {"DA[*]": {"min": 0.5, "max": 20.0}, "DB[*]": {"min": 0.5, "max": 20.0}, "DONEA": {"min": 0.5, "max": 20.0},
          "DONEB": {"min": 0.5, "max": 20.0}, "PHA": {"min": 13.0, "max": 14.0}}


def test_edges_in_both_directions_are_every_crossing_in_order():
    time = np.arange(0, 100e-9, STEP)
    volts = square(time, [10e-9, 50e-9], 20e-9)
    both = waves.edges(time, volts, VDD / 2, rising=None)
    rises = waves.edges(time, volts, VDD / 2, rising=True)
    falls = waves.edges(time, volts, VDD / 2, rising=False)
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])))
    assert both * 1e9 == pytest.approx([10, 30, 50, 70], abs=0.05)


def test_input_timing_of_a_clean_record():
    codes = sine_codes()
    figures = segments.input_timing([synthetic(codes[0::2], codes[1::2])], VDD / 2, DELAYS)
    assert figures["code_arrival_ns"] == pytest.approx(18.5, abs=0.05)
    assert figures["code_release_ns"] == pytest.approx(0.8, abs=0.05)
    assert figures["pha_arrival_ns"] == pytest.approx(13.5, abs=0.05)
    assert figures["pha_release_ns"] == pytest.approx(13.5, abs=0.05)
    assert figures["input_delay_margin_ns"] == pytest.approx(0.5, abs=0.05)
    assert figures["input_hold_margin_ns"] == pytest.approx(0.3, abs=0.05)


@pytest.mark.parametrize("late_a, late_b", [(1.0, 3.0), (3.0, 1.0)])
def test_latest_arrival_is_the_worst_in_either_order(late_a, late_b):
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2], late=("a", 3, late_a))
    table["doneb"] = synthetic(codes[0::2], codes[1::2], late=("b", 7, late_b))["doneb"]
    figures = segments.input_timing([table], VDD / 2, DELAYS)
    assert figures["code_arrival_ns"] == pytest.approx(18.5 + max(late_a, late_b), abs=0.05)
    assert figures["input_delay_margin_ns"] == pytest.approx(1.5 - max(late_a, late_b), abs=0.05)


def test_a_bit_that_settles_after_done_sets_the_arrival():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    # bit 0 of A's fourth conversion rises 2 ns after its DONE (A tracks from 150 ns, DONE at 192.5 ns)
    time = table["time"]
    late = (time >= 194.5e-9) & (time < 212.5e-9)
    table["da0"] = np.where(late, VDD, np.where((time >= 192.5e-9) & (time < 194.5e-9), 0.0, table["da0"]))
    assert segments.input_timing([table], VDD / 2, DELAYS)["code_arrival_ns"] == pytest.approx(20.5, abs=0.05)


def test_done_that_falls_before_its_capture_has_no_hold():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    time = table["time"]
    # B's DONE of the conversion captured at 224 ns falls 2 ns early
    table["doneb"] = np.where((time >= 222e-9) & (time < 224.8e-9), 0.0, table["doneb"])
    figures = segments.input_timing([table], VDD / 2, DELAYS)
    assert figures["code_release_ns"] == pytest.approx(-2.0, abs=0.05)
    assert figures["input_hold_margin_ns"] < 0


def test_inverted_pha_fails():
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    table["pha"] = VDD - table["pha"]
    with pytest.raises(ValueError, match="PHA"):
        segments.input_timing([table], VDD / 2, DELAYS)


@pytest.mark.parametrize("column", ["ck", "pha", "da5"])
def test_input_timing_without_a_column_fails(column):
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    del table[column]
    with pytest.raises((KeyError, ValueError)):
        segments.input_timing([table], VDD / 2, DELAYS)


def test_input_delays_of_the_constraints():
    delays = sdc.input_delays()
    assert set(delays) >= set(sdc.PORTS)
    for bounds in delays.values():
        assert 0 <= bounds["min"] <= bounds["max"] < 25


def test_input_delays_read_each_bound(tmp_path):
    path = tmp_path / "engine.sdc"
    path.write_text("set_input_delay -max 21.0 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]\n"
                    "set_input_delay -min 0.5 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]\n"
                    "set_input_delay 13.5 -clock CK [get_ports PHA]\n")
    delays = sdc.input_delays(path)
    assert delays["DONEB"] == {"min": 0.5, "max": 21.0}
    assert delays["PHA"] == {"min": 13.5, "max": 13.5}


@pytest.mark.parametrize("text", [
    "set inputs [get_ports {DA[*] DB[*] DONEA DONEB PHA}]\nset_input_delay [expr {0.4 * $period}] -clock CK $inputs\n",
    "set_input_delay -max 21.0 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]\nset_input_delay 13.5 -clock CK [get_ports PHA]\n",
    "set_input_delay 10.0 -clock CK [get_ports {DA[*] DB[*] DONEA DONEB}]\n",
])
def test_input_delays_in_another_form_or_missing_fail(tmp_path, text):
    path = tmp_path / "engine.sdc"
    path.write_text(text)
    with pytest.raises(ValueError):
        sdc.input_delays(path)


# WAKE-UP

def test_wakeup_is_the_first_good_code():
    count = 12
    codes_a = np.full(count, 600)
    codes_b = np.full(count, 601)
    codes_a[0] = 300
    table = synthetic(codes_a, codes_b)
    table["en"] = np.where(table["time"] > 1e-9, VDD, 0.0)
    figures = wakeup.measure(table, VDD / 2)
    # B's first DONE: track 25 ns, sample 37.5 ns, DONE 67.5 ns; A's first good DONE is its second, at 92.5 ns
    assert figures["wakeup_ns"] == pytest.approx(66.5, abs=0.05)
    codes_b[0] = 900
    table = synthetic(codes_a, codes_b)
    table["en"] = np.where(table["time"] > 1e-9, VDD, 0.0)
    assert wakeup.measure(table, VDD / 2)["wakeup_ns"] == pytest.approx(91.5, abs=0.05)


def test_wakeup_without_enable_fails():
    table = synthetic(np.full(12, 600), np.full(12, 600))
    table["en"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="EN"):
        wakeup.measure(table, VDD / 2)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(a)\n0 1\n1e-9 abc\n")
    with pytest.raises(ValueError):
        waves.read_table(path)
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(ValueError):
        waves.read_table(path)
    path.write_text("time donea\n0 1 2\n1e-9 2 3\n")
    with pytest.raises(ValueError):
        waves.read_table(path)


def test_missing_column_fails():
    table = synthetic(np.full(40, 600), np.full(40, 600))
    del table["da3"]
    with pytest.raises(ValueError, match="da3"):
        segments.measure([table], VDD / 2, 64, 4, 15)


def test_written_file_round_trip(tmp_path):
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    names = list(table)
    path = tmp_path / "adc_sine.txt"
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    again = waves.read_table(path)
    assert segments.measure([again], VDD / 2, 64, 4, 15)[1].tolist() == codes[4:68].tolist()


# SEGMENTS

def test_segments_join_into_one_record():
    codes = sine_codes(count=72)
    tables = []
    for segment in range(4):
        part = codes[16 * segment:16 * segment + 20]
        tables.append(synthetic(part[0::2], part[1::2]))
    figures, record = segments.measure(tables, VDD / 2, 16, 2, 15)
    assert record.tolist() == codes[2:66].tolist()
    assert figures["sndr_db"] > 58


def test_segment_with_a_missing_done_fails():
    codes = sine_codes(count=72)
    tables = [synthetic(codes[0::2][:10], codes[1::2][:10]) for _ in range(3)]
    tables.append(synthetic(codes[0::2][:10], codes[1::2][:10], drop=("b", 4)))
    with pytest.raises(ValueError, match="no DONE"):
        segments.measure(tables, VDD / 2, 16, 2, 15)


def test_segment_deck_sets_its_segment(tmp_path):
    deck = segments.segment_deck(CASES / "segment_template.sp", "/h.spice", "/n.spice", 3)
    assert ".param segment=3 seglen=16" in deck
    assert ".include /h.spice\n.include /n.spice" in deck
    assert f".include {segments.ROOT}/spice/begtwin_core.spice" in deck
    assert deck.rstrip().endswith(".end") and deck.count("\n.end\n") == 1


def test_segment_deck_leaves_out_a_block_the_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt begtwin_core A B\n.ends begtwin_core\n.SUBCKT other C\n.ends other\n")
    assert segments.subcircuits(netlist) == ["begtwin_core", "other"]
    deck = segments.segment_deck(CASES / "segment_template.sp", "/h.spice", "/n.spice", 0, None, ["begtwin_core"])
    assert "spice/begtwin_core.spice" not in deck
    kept = segments.segment_deck(CASES / "segment_template.sp", "/h.spice", "/n.spice", 0, None, ["other"])
    assert f".include {segments.ROOT}/spice/begtwin_core.spice" in kept


def test_segment_deck_without_a_segment_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "segment_template.sp").read_text().replace(".param segment=0 ", ".param part=0 "))
    with pytest.raises(ValueError, match="segment"):
        segments.segment_deck(broken, "/h.spice", "/n.spice", 1)


@pytest.mark.parametrize("line", [".param vdd=1.2 vref=0.9", ".param rate=40e6 vref = 0.8", ".temp 27", ".PARAM VDD=1.08"])
def test_segment_deck_that_sets_the_corner_fails(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(CASES.joinpath("segment_template.sp").read_text().replace(".param rate=", f"{line}\n.param rate=", 1))
    with pytest.raises(ValueError, match="corner"):
        segments.segment_deck(deck, "/h.spice", "/n.spice", 0)


def test_sine_deck_leaves_the_corner_to_the_header():
    deck = segments.segment_deck(segments.ROOT / "benches/adc_sine.sp", "/h.spice", "/n.spice", 1)
    assert ".param amplitude={vref*" in deck


def test_segment_deck_sets_the_input_bin():
    deck = segments.segment_deck(CASES / "segment_template.sp", "/h.spice", "/n.spice", 0, 23)
    assert ".param rate=40e6 nrec=64 bin=23 fin={bin/nrec*rate}" in deck
    kept = segments.segment_deck(CASES / "segment_template.sp", "/h.spice", "/n.spice", 0)
    assert "bin=15 fin" in kept


def test_segment_deck_without_a_bin_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "segment_template.sp").read_text().replace("bin=15", "tone=15"))
    with pytest.raises(ValueError, match="bin"):
        segments.segment_deck(broken, "/h.spice", "/n.spice", 0, 13)


def wakeup_table(codes_a, codes_b, enable_ns, synced_ns):
    table = synthetic(codes_a, codes_b)
    table["en"] = np.where(table["time"] > enable_ns * 1e-9, VDD, 0.0)
    table["ens"] = np.where(table["time"] > synced_ns * 1e-9, VDD, 0.0)
    return table


def test_capture_delay_tells_which_edge_took_enable():
    codes = np.full(12, 600)
    made = wakeup_table(codes, codes, 1.0, 1.5)
    missed = wakeup_table(codes, codes, 1.0, 26.0)
    assert wakeup.capture_delay(made, VDD / 2) == pytest.approx(0.5e-9, abs=0.05e-9)
    assert wakeup.capture_delay(missed, VDD / 2) == pytest.approx(25.0e-9, abs=0.05e-9)


def test_wakeup_without_synchroniser_edge_fails():
    table = wakeup_table(np.full(12, 600), np.full(12, 600), 1.0, 1.0)
    table["ens"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="synchroniser"):
        wakeup.capture_delay(table, VDD / 2)


# POWER-UP

def test_phase_pulse_before_enable_is_left_out(tmp_path):
    codes = sine_codes()
    table = synthetic(codes[0::2], codes[1::2])
    shift = 10e-9
    moved = {name: np.concatenate([np.zeros(int(round(shift / STEP))), values]) for name, values in table.items()
             if name != "time"}
    moved["time"] = np.arange(len(moved["phida"])) * STEP
    # a supply-ramp pulse on B's phase at 2 ns with no DONE after it
    moved["phidb"] = moved["phidb"] + square(moved["time"], [2e-9], 0.5e-9)
    with pytest.raises(ValueError):
        segments.measure([moved], VDD / 2, 64, 4, 15)
    clean = segments.measure([table], VDD / 2, 64, 4, 15)
    late = segments.measure([moved], VDD / 2, 64, 4, 15, after=5e-9)
    assert late[1].tolist() == clean[1].tolist()
    assert late[0]["conversion_margin_ns"] == pytest.approx(clean[0]["conversion_margin_ns"], abs=0.05)


def test_enable_time_from_the_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ten=5n tstop={20*tck}\n")
    assert segments.enable_time(deck) == pytest.approx(5e-9)
    deck.write_text("title\n.param tstop=1u\n")
    with pytest.raises(ValueError):
        segments.enable_time(deck)
    assert segments.enable_time(Path(__file__).parent.parent / "benches/adc_sine.sp") == pytest.approx(5e-9)


# CHANNEL FITS AND NOISE

def interleaved_tone(a_first=True, gain=1.002, offsets=(0.3, -0.4), skew=5e-12, spur_on_a=0.0):
    """64 samples at 40 MS/s of bin 15, channel A on even indices (or odd), B with its own gain, offset and skew."""
    index = np.arange(64)
    on_a = index % 2 == (0 if a_first else 1)
    moved = index + np.where(on_a, 0.0, skew / 25e-9)
    amplitude = np.where(on_a, 450.0, 450.0 * gain)
    dc = 511.5 + np.where(on_a, offsets[0], offsets[1])
    record = dc + amplitude * np.sin(2 * np.pi * 15 * moved / 64 + 0.7)
    record += np.where(on_a, spur_on_a * np.sin(2 * np.pi * 5 * index / 64), 0.0)
    return record, np.where(on_a, "A", "B")


@pytest.mark.parametrize("a_first", [True, False])
def test_channel_fits_find_gain_offset_and_skew_in_both_orders(a_first):
    fits = spectrum.channel_fits(*interleaved_tone(a_first), 15, 25e-9)
    assert fits["gain_error_pct"] == pytest.approx(0.2, abs=1e-6)
    assert fits["offset_a_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert fits["offset_b_lsb"] == pytest.approx(-0.4, abs=1e-6)
    assert fits["skew_ps"] == pytest.approx(5.0, abs=1e-3)
    assert fits["residual_a_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_channel_fits_sign_of_skew_and_residual_of_one_channel():
    early = spectrum.channel_fits(*interleaved_tone(skew=-8e-12), 15, 25e-9)
    assert early["skew_ps"] == pytest.approx(-8.0, abs=1e-3)
    spurred = spectrum.channel_fits(*interleaved_tone(spur_on_a=2.0), 15, 25e-9)
    assert spurred["residual_a_lsb"] == pytest.approx(np.sqrt(2), abs=1e-6)
    assert spurred["residual_b_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_channel_fits_reject_a_garbled_record():
    record, names = interleaved_tone()
    with pytest.raises(ValueError):
        spectrum.channel_fits(record, np.full(64, "A"), 15, 25e-9)
    with pytest.raises(ValueError):
        spectrum.channel_fits(record[:-1], names, 15, 25e-9)
    record[3] = np.nan
    with pytest.raises(ValueError):
        spectrum.channel_fits(record, names, 15, 25e-9)


def test_noise_folded_in_takes_three_db_when_it_equals_the_rest():
    record = 511.5 + tone(64, 15, 450) + tone(64, 7, 2)
    plain = spectrum.sndr_db(record, 15)
    assert spectrum.sndr_with_noise_db(record, 15, 0.0) == pytest.approx(plain, abs=1e-9)
    assert plain - spectrum.sndr_with_noise_db(record, 15, np.sqrt(2)) == pytest.approx(3.01, abs=0.01)


def test_noise_estimate_takes_the_larger_in_conversion_and_ktc_of_both_plates():
    log = "noise_uv_estimate = 4.0e+02\nnoise_last_uv_estimate = 4.3e+02\nnoise_cal_last_uv_estimate = 4.6e+02\n"
    comparator, sampled = segments.noise_volts(log, 27)
    assert comparator == pytest.approx(430e-6)
    comparator, _ = segments.noise_volts("noise_last_uv_estimate = 3.0e+02\nnoise_uv_estimate = 3.5e+02\n", 27)
    assert comparator == pytest.approx(350e-6)
    assert sampled == pytest.approx(66.0e-6, abs=0.1e-6)
    with pytest.raises(ValueError):
        segments.noise_volts("density_nv = 5.3\n", 27)
