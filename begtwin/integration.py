"""Compare integration settings on decisions next to code transitions, against a tight reference run.

Each setting runs benches/integration.sp (one channel, 13 conversions) with its own .option line and largest
step, side by side, with the corner's models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
$SIGNOFF_DIR. A setting agrees when every code equals the reference's. Without the reference among the settings, each run's
codes and statistics are printed alone, and --compare on a folder that holds the reference's run as well
compares them later.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import segments

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = "reference"

# name: (.option line, largest step)
SETTINGS = {
    REFERENCE: ("method=gear trtol=7", "5p"),
    "gear": ("method=gear trtol=7", "200p"),
    "trap": ("method=trap trtol=7", "200p"),
    "gear_trtol20": ("method=gear trtol=20", "200p"),
    "trap_reltol3": ("method=trap trtol=7 reltol=1e-3", "200p"),
    "trap_trtol12": ("method=trap trtol=12", "200p"),
    "trap_reltol2": ("method=trap trtol=7 reltol=2e-4", "200p"),
    "gear_trtol10": ("method=gear trtol=10", "200p"),
    "gear_order3": ("method=gear maxord=3 trtol=7", "200p"),
}
DEFAULT = [REFERENCE, "gear", "gear_trtol10", "trap", "gear_trtol20"]
CONVERSIONS = 13
EVALUATIONS = 10
LSB_MV = 1.65
TRAN = re.compile(r"(?m)^tran 50p (\S+) 0 200p uic$")
STATISTICS = {"timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations", "analysis_s": "Total analysis time (seconds)",
              "load_s": "Transient load time"}
METHODS = {"gear": "GEAR", "trap": "TRAPEZOIDAL"}
ABORTED = re.compile(r"(?im)timestep too small.*$|simulation\(s\) aborted")


def setting_deck(template, header, netlist, option, step, defined=(), stop=None):
    """The comparison deck with one setting, the corner's models and the cells."""
    lines = template.read_text().split("\n")
    body = segments.deck_body("\n".join(lines[1:]), defined)
    body, count = re.subn(r"(?m)^\.option noacct$", f".option noacct\n.option {option}", body)
    if count != 1:
        raise ValueError(f"{template} has no '.option noacct' line to put the setting after")
    match = TRAN.search(body)
    if not match:
        raise ValueError(f"{template} has no 'tran 50p STOP 0 200p uic' line to set the largest step in")
    body = body[:match.start()] + f"tran 50p {stop or match.group(1)} 0 {step} uic" + body[match.end():]
    return f"{lines[0]}, {option}, largest step {step}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


class Aborted(ValueError):
    """The simulator gave up on the run."""


def parse_log(text, option, conversions=CONVERSIONS):
    """Codes, evaluation residues (mV) and the simulator's statistics from one run's log.

    The log must show the setting's method and trtol in force, every conversion and all ten evaluations of
    each, with rising instants (a failed measure repeats its old value).
    """
    aborted = ABORTED.search(text)
    if aborted:
        raise Aborted(aborted.group(0).strip())
    method = re.search(r"Integration Method = (\S+)", text)
    trtol = re.search(r"(?m)^trtol = (\S+)", text)
    wanted = dict(pair.split("=") for pair in option.split())
    if not method or method.group(1) != METHODS[wanted["method"]]:
        raise ValueError(f"the log does not show method {wanted['method']} in force")
    if not trtol or float(trtol.group(1)) != float(wanted["trtol"]):
        raise ValueError(f"the log does not show trtol {wanted['trtol']} in force")
    codes = np.full(conversions, -1)
    for index, code in re.findall(r"(?m)^conversion (\d+) (\d+)\s*$", text):
        if int(index) < conversions:
            codes[int(index)] = int(code)
    if (codes < 0).any():
        raise ValueError(f"conversions {np.flatnonzero(codes < 0).tolist()} are missing from the log")
    instants = np.full((conversions, EVALUATIONS), np.nan)
    residues = np.full((conversions, EVALUATIONS), np.nan)
    for index, evaluation, instant, residue in re.findall(
            r"(?m)^evaluation (\d+) (\d+) (\S+) (\S+)\s*$", text):
        if int(index) >= conversions:
            continue
        instants[int(index), int(evaluation) - 1] = float(instant)
        residues[int(index), int(evaluation) - 1] = float(residue)
    if np.isnan(residues).any():
        raise ValueError("an evaluation is missing from the log")
    if (np.diff(instants.ravel()) <= 0).any():
        raise ValueError("the evaluation instants do not rise: a measure failed and kept its old value")
    statistics = {}
    for name, label in STATISTICS.items():
        match = re.search(rf"(?m)^{re.escape(label)} = (\S+)", text)
        if not match:
            raise ValueError(f"the log has no '{label}'")
        statistics[name] = float(match.group(1))
    return codes, residues, statistics


def compare(reference, candidate):
    """Codes that differ, the worst residue difference (mV) and the hard decisions of the reference.

    Residues are compared at the same evaluation of the same conversion; a hard decision is one on a
    residue under one LSB.
    """
    reference_codes, reference_residues = reference
    codes, residues = candidate
    return {"code_mismatches": int((codes != reference_codes).sum()),
            "residue_error_mv": float(np.abs(residues - reference_residues).max()),
            "decisions_under_lsb": int((np.abs(reference_residues) < LSB_MV).sum()),
            "decisions_under_eighth": int((np.abs(reference_residues) < LSB_MV / 8).sum())}


def run(template, header, netlist, folder, names, jobs, stop=None):
    defined = segments.subcircuits(netlist)
    waiting = list(names)
    running, cpu, failures = {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            option, step = SETTINGS[name]
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(setting_deck(template, header, netlist, option, step, defined, stop))
            log = open(place / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, log, time.monotonic())
            print(f"integration: {name} started", file=sys.stderr, flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log, started = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        (folder / name / "cpu.txt").write_text(f"cpu_s = {cpu[name]:.1f}\n")
        code = os.waitstatus_to_exitcode(status)
        print(f"integration: {name} exit {code} after {(time.monotonic() - started) / 60:.1f} min", file=sys.stderr,
              flush=True)
        if code:
            failures.append(f"{name}: exit {code}")
    if failures:
        raise RuntimeError("ngspice failed: " + "; ".join(failures))
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches/integration.sp"))
    parser.add_argument("--settings", default=",".join(DEFAULT))
    parser.add_argument("--jobs", type=int, default=len(DEFAULT))
    parser.add_argument("--stop", help="a shorter stop time, for a quick look at the deck")
    parser.add_argument("--compare", metavar="FOLDER", help="compare the logs of an earlier run in FOLDER, run nothing")
    args = parser.parse_args(argv)
    names = args.settings.split(",")
    if any(name not in SETTINGS for name in names):
        raise SystemExit(f"settings come from {', '.join(SETTINGS)}")
    conversions = CONVERSIONS if not args.stop else 2
    if args.compare:
        folder = Path(args.compare)
        cpu = {name: float(re.search(r"cpu_s =\s*(\S+)", (folder / name / "cpu.txt").read_text()).group(1))
               for name in names if (folder / name / "cpu.txt").exists()}
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cpu = run(Path(args.deck), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, names, args.jobs,
                  args.stop)
    results = {}
    for name in names:
        text = (folder / name / "run.log").read_text(errors="replace")
        try:
            results[name] = parse_log(text, SETTINGS[name][0], conversions)
        except Aborted as error:
            if name == REFERENCE:
                raise
            print(f"{name} aborted: {error}")
            print(f"{name}_aborted = 1")
    reference = results[REFERENCE][:2] if REFERENCE in results else None
    for name in results:
        codes, residues, statistics = results[name]
        figures = {"cpu_s": cpu[name], **statistics} if name in cpu else dict(statistics)
        if reference is not None and name != REFERENCE:
            figures.update(compare(reference, (codes, residues)))
        print(f"{name} codes: {' '.join(map(str, codes))}")
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
