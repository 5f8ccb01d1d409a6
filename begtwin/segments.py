"""Run the sine record as segments side by side, each from wake-up, and join their codes.

The whole 64-sample record takes over an hour of one ngspice thread, so each segment is its own run of the
sine deck with the sine moved on by the samples before it. The runs include the corner's models and the
cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and work in $SIGNOFF_DIR.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import conversion, sdc, spectrum, waves

ROOT = Path(__file__).resolve().parent.parent
MEASURE = re.compile(r"(?m)^(power_mw|vrefp_droop_mv)\s*=\s*(\S+)")
PERIOD = 25e-9                  # one sample of the interleaved record at 40 MS/s
LSB_TOP = 1.65e-3               # one code at the top plates, differential
C_TOP = 1.9e-12                 # sampled capacitance of one top plate
BOLTZMANN = 1.380649e-23
NOISE = re.compile(r"(?m)^(noise(?:_last)?_uv_estimate)\s*=\s*(\S+)")   # conversion, not calibration
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed")
CORNER_SETTING = re.compile(r"(?mi)^\.temp\b.*$|^\.param\b.*\b(?:vdd|vref)\s*=.*$")


def deck_body(body, defined=()):
    """A deck's lines after its title, without its .end, its includes of spice/ made absolute, and those of
    the blocks that the netlist already defines left out.

    The corner's header comes ahead of the body, and ngspice keeps the last value of a parameter, so a deck
    that sets the supply, the reference or the temperature itself would run every corner at its own values.
    Such a deck fails.
    """
    setting = CORNER_SETTING.search(body)
    if setting:
        raise ValueError(f"the deck sets what the corner sets ('{setting.group(0).strip()}')")
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    for name in defined:
        body = re.sub(rf"(?mi)^\.include\s+spice/{re.escape(name)}\.spice\s*$", f"* {name} from the netlist", body)
    return re.sub(r"(?m)^\.include\s+spice/", f".include {ROOT}/spice/", body)


def segment_deck(template, header, netlist, segment, signal_bin=None, defined=()):
    """The sine deck for one segment, with the corner's models and the cells.

    A block that the netlist already defines (the clock core from its layout) must not come in again from
    the deck's own include of its SPICE, which would replace it without a word from ngspice.
    """
    lines = template.read_text().split("\n")
    body = deck_body("\n".join(lines[1:]), defined)
    body, count = re.subn(r"(?m)^\.param segment=0 ", f".param segment={segment} ", body)
    if count != 1:
        raise ValueError(f"{template} has no '.param segment=0' line to set the segment in")
    if signal_bin is not None:
        body, count = re.subn(r"(?m)^(\.param .*\bbin=)\d+\b", rf"\g<1>{signal_bin}", body)
        if count != 1:
            raise ValueError(f"{template} has no '.param ... bin=N' line to set the input bin in")
    return f"{lines[0]}, segment {segment}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def enable_time(deck):
    """The EN time of a deck, from its '.param ... ten=VALUE' line (s)."""
    match = re.search(r"(?mi)^\.param\b.*\bten=([0-9.]+(?:e-?\d+)?)([fpnum]?)\b", Path(deck).read_text())
    if not match:
        raise ValueError(f"{deck} has no '.param ... ten=' line for the EN time")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2).lower()]
    return float(match.group(1)) * scale


def subcircuits(netlist):
    return re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(netlist).read_text())


def run_segments(template, header, netlist, folder, count, signal_bin=None):
    defined = subcircuits(netlist)
    processes = []
    for segment in range(count):
        place = folder / f"segment{segment}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(segment_deck(template, header, netlist, segment, signal_bin, defined))
        log = open(place / "run.log", "w")
        processes.append((place, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log))
    progress(f"{count} segments started side by side in {folder}")
    started = time.monotonic()
    failures = []
    for done, (place, process, log) in enumerate(processes, 1):
        process.wait()
        log.close()
        progress(f"{place.name} finished with exit {process.returncode} after {(time.monotonic() - started) / 60:.1f} min "
                 f"({done} of {count})")
        text = (place / "run.log").read_text(errors="replace")
        bad = [line.strip() for line in text.split("\n") if FAILURE.search(line) and "redefinition" not in line]
        if process.returncode or bad or not (place / "adc_sine.txt").exists():
            failures.append(f"{place.name}: exit {process.returncode}; {'; '.join(bad[:3]) or 'no waveforms written'}")
    if failures:
        raise RuntimeError("ngspice failed: " + " | ".join(failures))
    return [folder / f"segment{segment}" for segment in range(count)]


def start_noise(deck, header, netlist, folder):
    """The comparator's .noise estimate at the corner, a run beside the segments."""
    from .model import assemble   # here, because model imports this module

    place = folder / "noise"
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(assemble(deck, header, netlist, subcircuits(netlist)))
    log = open(place / "run.log", "w")
    return place, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log


def noise_volts(text, temperature):
    """Comparator noise (the larger of the estimates at the first and the last decisions' common modes of a
    conversion) and kT/C of both plates, in V rms."""
    estimates = [float(value) for _, value in NOISE.findall(text)]
    if not estimates:
        raise ValueError("the comparator noise run printed no estimate")
    return max(estimates) * 1e-6, float(np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / C_TOP))


def finish_noise(place, process, log):
    process.wait()
    log.close()
    if process.returncode:
        raise RuntimeError(f"the comparator noise run exited with {process.returncode}")
    return (place / "run.log").read_text(errors="replace")


def progress(message):
    # on stderr, because every "name = number" line on stdout is a figure
    print(f"adc_sine: {message}", file=sys.stderr, flush=True)


def segment_codes(table, threshold, length, preroll, after=0.0):
    """Both channels of one segment, and its interleaved codes after the pre-roll with their channels."""
    channels = [conversion.from_table(table, name, threshold, after) for name in ("a", "b")]
    codes, _, names = conversion.interleave(*channels)
    if len(codes) < preroll + length:
        raise ValueError(f"{len(codes)} conversions, fewer than {preroll} of pre-roll and {length} to keep")
    keep = slice(preroll, preroll + length)
    return channels, codes[keep], names[keep]


def measure(tables, threshold, length, preroll, signal_bin, after=0.0):
    """SNDR of the joined record, and the least margin over every conversion of every segment.

    Phase edges before `after` (EN) are left out: while the supplies ramp, the phase buffers can pulse
    through the threshold before clkgen holds them low.
    """
    record, names, every = [], [], {"A": [], "B": []}
    for table in tables:
        channels, codes, channel_names = segment_codes(table, threshold, length, preroll, after)
        record.append(codes)
        names.append(channel_names)
        for one in channels:
            every[one.name].append(one.margins)
    for name, margins in every.items():
        if sum(map(len, margins)) < conversion.LEAST_CONVERSIONS:
            raise ValueError(f"channel {name} has {sum(map(len, margins))} conversions, fewer than {conversion.LEAST_CONVERSIONS}")
    record = np.concatenate(record)
    margin = min(np.concatenate(margins).min() for margins in every.values())
    figures = {"sndr_db": spectrum.sndr_db(record, signal_bin), "signal_dbfs": spectrum.signal_dbfs(record, signal_bin),
               "conversion_margin_ns": margin * 1e9}
    figures.update(spectrum.channel_fits(record, np.concatenate(names), signal_bin, PERIOD))
    return figures, record


def input_timing(tables, threshold, delays, after=0.0):
    """The engine's input delays against the record: latest arrival and first release of the codes and DONE
    of both channels, and of PHA, each from its CK rising edge, with the margins that the constraints leave."""
    arrivals, releases, phases = [], [], []
    for table in tables:
        for name in ("a", "b"):
            capture = conversion.capture_timing(table, name, threshold, after)
            arrivals.append(capture.arrival)
            releases.append(capture.release)
        phases.append(conversion.phase_timing(table, threshold, after))
    arrival, release, phase = (np.concatenate(values) * 1e9 for values in (arrivals, releases, phases))
    if not len(release):
        raise ValueError("no conversion has a whole period after its capture edge")
    code = [delays[port] for port in ("DA[*]", "DB[*]", "DONEA", "DONEB")]
    latest = min(bounds["max"] for bounds in code) - arrival.max()
    earliest = release.min() - max(bounds["min"] for bounds in code)
    figures = {"code_arrival_ns": arrival.max(), "code_release_ns": release.min(),
               "pha_arrival_ns": phase.max(), "pha_release_ns": phase.min(),
               "input_delay_margin_ns": min(latest, delays["PHA"]["max"] - phase.max()),
               "input_hold_margin_ns": min(earliest, phase.min() - delays["PHA"]["min"])}
    return {name: float(value) for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches/adc_sine.sp"))
    parser.add_argument("--segments", type=int, default=4)
    parser.add_argument("--length", type=int, default=16)
    parser.add_argument("--preroll", type=int, default=2)
    parser.add_argument("--bin", type=int, default=15)
    parser.add_argument("--noise-deck", default=str(ROOT / "benches/comparator.sp"))
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    noise = start_noise(args.noise_deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    places = run_segments(Path(args.deck), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, args.segments,
                          args.bin)
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    tables = [waves.read_table(place / "adc_sine.txt") for place in places]
    figures, record = measure(tables, threshold, args.length, args.preroll, args.bin, enable_time(args.deck))
    figures.update(input_timing(tables, threshold, sdc.input_delays(), enable_time(args.deck)))
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(len(record)), record]), fmt="%d",
               header="sample, code (joined segments)")
    extra = {}
    for place in places:
        for name, value in MEASURE.findall((place / "run.log").read_text()):
            extra.setdefault(name, []).append(float(value))
    for name in ("power_mw", "vrefp_droop_mv"):
        if len(extra.get(name, [])) != args.segments:
            raise ValueError(f"{name} is missing from a segment's log")
    figures["power_mw"] = float(np.mean(extra["power_mw"]))
    figures["vrefp_droop_mv"] = float(np.max(extra["vrefp_droop_mv"]))
    comparator, sampled = noise_volts(finish_noise(*noise), float(os.environ["SIGNOFF_TEMP"]))
    figures["comparator_noise_uv_estimate"] = comparator * 1e6
    figures["ktc_noise_uv"] = sampled * 1e6
    figures["sndr_with_noise_db_estimate"] = spectrum.sndr_with_noise_db(record, args.bin,
                                                                         np.hypot(comparator, sampled) / LSB_TOP)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
