"""The real-number model and the calibration engine in Icarus on one parameter file, and their figures."""

import argparse
import os
import re
import resource
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

from . import spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/begtwin_ctrl.sv", "model/begtwin_model.sv", "tb/model_bench.sv"]
SINE_DECK = ROOT / "benches/adc_sine.sp"

# RECORD
# 9.404 MHz falls between bins of a 4096-point record at 40 MS/s. The tone is moved to the nearest odd bin,
# 963 (9.404296875 MHz), which shares no factor with 4096, so every sample has its own phase and no window
# is needed. Its image lands on bin 2048 - 963 = 1085.
RATE_HZ = 40e6                  # CK of tb/model_bench.sv
RECORD_LENGTH = 4096
RECORD_BIN = 963
LEVEL_DBFS = -1.0
WORD_RANGE = 4096               # DOUT, 12 bits with two fractional bits

# SWEEP
SKEW_LIMIT_PS = 30.0
SKEW_STEP_PS = 0.25
OFFSET_LIMIT_MV = 10.0
OFFSET_STEP_MV = 10.0
SWEEP_COLUMNS = ["run", "skew_ps", "offset_difference_mv", "cb", "fine_units", "residual_skew_ps", "correction_lsb",
                 "residual_offset_lsb", "conversions_a", "conversions_b"]
TRACE_COLUMNS = ["run", "iteration", "cb", "fine_units", "residual_skew_ps"]

OUTPUTS = ["sweep.txt", "convergence.txt", "record_cal.txt", "record_uncal.txt", "short.txt", "curve_cal.txt",
           "curve_uncal.txt", "model_bench.log", "compile.log"]


# WORD RECORDS

def read_words(path, length):
    """Words of a record file ("channel word" a line, '#' comments), which must alternate between channels."""
    try:
        with warnings.catch_warnings():
            # an empty file is refused below by its shape
            warnings.simplefilter("ignore", UserWarning)
            rows = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.shape != (length, 2):
        raise ValueError(f"{path}: {rows.shape[0]} rows of {rows.shape[1] if rows.size else 0} columns, "
                         f"expected {length} of 2")
    channels, words = rows[:, 0], rows[:, 1]
    if not np.all(np.isin(channels, (0, 1))) or np.any(channels[1:] == channels[:-1]):
        raise ValueError(f"{path}: the channels do not alternate")
    if np.any(words != np.round(words)) or words.min() < 0 or words.max() >= WORD_RANGE:
        raise ValueError(f"{path}: a word is not a whole number from 0 to {WORD_RANGE - 1}")
    return words


def image_spur_dbc(words, signal_bin):
    """Power of the interleaving image at fs/2 - fin against the tone, for a tone exactly on signal_bin."""
    power = spectrum.power_spectrum(words)
    length = len(words)
    image_bin = length // 2 - signal_bin
    if length % 2 or not 0 < signal_bin < length // 2 or image_bin == signal_bin:
        raise ValueError(f"no separate image for bin {signal_bin} of {length} points")
    if power[signal_bin] <= 0:
        raise ValueError("the record holds no signal")
    if power[image_bin] <= 0:
        return float("-inf")
    return float(10 * np.log10(power[image_bin] / power[signal_bin]))


def record_figures(folder, name):
    calibrated = read_words(folder / f"{name}_cal.txt", RECORD_LENGTH)
    uncalibrated = read_words(folder / f"{name}_uncal.txt", RECORD_LENGTH)
    return {"sndr_db": spectrum.sndr_db(calibrated, RECORD_BIN),
            "image_spur_dbc": image_spur_dbc(calibrated, RECORD_BIN),
            "image_spur_uncal_dbc": image_spur_dbc(uncalibrated, RECORD_BIN)}


# SWEEP TABLES

def read_table(path, columns, rows=None):
    """A table whose first line is '#' and its column names, with the given number of rows if one is given."""
    with open(path) as stream:
        header = stream.readline().split()
        if header != ["#"] + columns:
            raise ValueError(f"{path}: the first line must name the columns {' '.join(columns)}")
        try:
            values = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row ({error})") from None
    if values.shape[0] == 0 or values.shape[1] != len(columns) or (rows is not None and values.shape[0] != rows):
        raise ValueError(f"{path}: {values.shape[0]} rows of {values.shape[1] if values.size else 0} columns, "
                         f"expected {rows if rows is not None else 'some'} of {len(columns)}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(columns)}


def sweep_runs():
    skews = round(2 * SKEW_LIMIT_PS / SKEW_STEP_PS) + 1
    offsets = round(2 * OFFSET_LIMIT_MV / OFFSET_STEP_MV) + 1
    return skews * offsets


def sweep_figures(table):
    """Worst of every calibration in the sweep: conversions of either channel, absolute residuals."""
    return {"cal_conversions": float(max(table["conversions_a"].max(), table["conversions_b"].max())),
            "residual_skew_ps": float(np.abs(table["residual_skew_ps"]).max()),
            "offset_residual_lsb": float(np.abs(table["residual_offset_lsb"]).max())}


# SHORT RECORD

def sine_deck_settings(deck=SINE_DECK):
    """Record length, tone bin, rate and pre-roll of the transistor sine bench, from its .param lines."""
    values = {}
    for line in Path(deck).read_text().split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line):
                values[name] = float(value)
    needed = ["nrec", "bin", "rate", "preroll"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{deck}: no .param value for {', '.join(missing)}")
    return {name: values[name] for name in needed}


def short_figures(folder, settings):
    codes = read_words(folder / "short.txt", int(settings["nrec"])) / 4
    return {"sndr64_db": spectrum.sndr_db(codes, int(settings["bin"]))}


# RUN

def icarus(folder, parameters, arguments):
    """Compile the model bench into FOLDER and run it there. Icarus's notes on the kit's cell models are dropped."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    compile_command = ["iverilog", "-g2012", "-l", str(cells / "sg13g2_stdcell.v"), "-l", str(cells / "sg13g2_udp.v"),
                       "-o", "model_bench.vvp"] + [str(ROOT / name) for name in SOURCES]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    notes = [line for line in (compiled.stdout + compiled.stderr).split("\n")
             if line and "sorry: ifnone with an edge-sensitive path" not in line]
    (folder / "compile.log").write_text("\n".join(notes) + "\n")
    if compiled.returncode:
        raise RuntimeError(f"iverilog failed with exit {compiled.returncode}: {'; '.join(notes[:3])}")

    if parameters is not None:
        arguments = [f"+model_parameters={parameters}"] + arguments
    with open(folder / "model_bench.log", "w") as log:
        ran = subprocess.run(["vvp", "-n", "model_bench.vvp"] + arguments, cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / "model_bench.log").read_text(errors="replace")
    if ran.returncode or "model bench: finished" not in text:
        problems = [line.strip() for line in text.split("\n") if "FATAL" in line or "model " in line]
        raise RuntimeError(f"vvp failed with exit {ran.returncode}: {'; '.join(problems[:3]) or 'no finish line'}")


def run(folder, parameters=None, sample=False, curves=False):
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    if parameters is not None:
        parameters = Path(parameters).resolve()
        if not parameters.is_file():
            raise FileNotFoundError(f"no parameter file {parameters}")

    arguments = [f"+record_mhz={RECORD_BIN * RATE_HZ / RECORD_LENGTH / 1e6:.12g}", f"+record_dbfs={LEVEL_DBFS}",
                 f"+record_length={RECORD_LENGTH}"]
    if not sample:
        settings = sine_deck_settings()
        tone_mhz = settings["bin"] * settings["rate"] / settings["nrec"] / 1e6
        arguments += ["+run_sweep", f"+sweep_limit_ps={SKEW_LIMIT_PS}", f"+sweep_step_ps={SKEW_STEP_PS}",
                      f"+offset_limit_mv={OFFSET_LIMIT_MV}", f"+offset_step_mv={OFFSET_STEP_MV}",
                      "+run_short", f"+short_mhz={tone_mhz:.12g}",
                      f"+short_dbfs={LEVEL_DBFS}",
                      f"+short_length={int(settings['nrec'])}", f"+short_skip={int(settings['preroll'])}"]
    if curves:
        arguments.append("+run_curves")
    icarus(folder, parameters, arguments)

    figures = {}
    if not sample:
        figures.update(sweep_figures(read_table(folder / "sweep.txt", SWEEP_COLUMNS, sweep_runs())))
    figures.update(record_figures(folder, "record"))
    if not sample:
        figures.update(short_figures(folder, settings))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="parameter file of the model; its typical defaults without one")
    parser.add_argument("--dir", required=True, help="folder to compile and run in")
    parser.add_argument("--sample", action="store_true", help="records only, for a mismatch sample")
    parser.add_argument("--curves", action="store_true", help="also the records behind the datasheet curves")
    args = parser.parse_args(argv)
    try:
        figures = run(Path(args.dir), args.parameters, args.sample, args.curves)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"modelrun: {error}", file=sys.stderr)
        return 1
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    # on stderr, because every "name = number" line on stdout is a figure
    print(f"modelrun: Icarus took {seconds.ru_utime + seconds.ru_stime:.1f} s of CPU", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
