"""The model command bench: block simulations at one corner, the model's parameter file, then the model.

Each block run is a plain deck from benches/ with the corner's models and the cells of $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, run one after the other in its own folder. The offset and CDAC decks run in $SIGNOFF_DIR with
the run's own draws; the decks on nominal devices run once for every run that reads the same inputs
(doc/model.md).
"""

import argparse
import concurrent.futures
import fcntl
import hashlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import calprobe, waves
from .segments import deck_body, subcircuits

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|measure.*failed|\bno such vector\b")

# Codes of B about its reset code, for the calibration edge's crossing and slope
CAL_CODES = ["0111", "1000"]
CAL_START = 40e-9
CAL_SEGMENT = 50e-9
SKEW_SHARE_A = 0.5        # the model's default, also written into the parameter file


# DECKS
def assemble(template, header, netlist, defined=()):
    """A bench deck with the corner's models and the cells in place of its own copies."""
    lines = Path(template).read_text().split("\n")
    body = deck_body(flatten_probes("\n".join(lines[1:]), Path(netlist).read_text()), defined)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def flatten_probes(body, cells):
    """Inner nets of an extracted cell carry their schematic path with underscores (xsbp.gate is xsbp_gate)."""
    names = set(re.findall(r"[\w.]+", cells.lower()))

    def flat(match):
        top, inner = match.group(1), match.group(2)
        joined = inner.replace(".", "_")
        return f"{top}.{joined}" if joined.lower() in names else match.group(0)

    return re.sub(r"\b(x\w+)\.((?:x\w+\.)+\w+)\b", flat, body)


def simulate(name, header, netlist, folder):
    """Run benches/NAME.sp in folder/NAME and return its log."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(assemble(ROOT / "benches" / f"{name}.sp", header, netlist, subcircuits(netlist)))
    started = time.process_time(), time.monotonic()
    with open(place / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    text = (place / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line) and "redefinition" not in line]
    if process.returncode or bad:
        raise RuntimeError(f"{name}: ngspice exit {process.returncode}; {'; '.join(bad[:3]) or 'no message'}")
    progress(f"{name} ran in {time.monotonic() - started[1]:.0f} s")
    return text


def figures(text, names):
    """The named 'name = value' lines of a log; a missing or non-finite one fails."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ValueError(f"no finite value printed for {', '.join(missing)}")
    return {name: found[name] for name in names}


# PARAMETERS
def cdac_parameters(text):
    """Weights in units of the channel's mean unit, and the rest of its top-plate capacitance as the dummy.

    The model uses one weight a bit for each channel, so the P and N arrays are averaged in units of their
    own top-plate capacitance.
    """
    printed = figures(text, [f"weight_{index}" for index in range(36)] + [f"top_{side}" for side in range(4)])
    weights = np.array([printed[f"weight_{index}"] for index in range(36)]).reshape(4, 9)
    top = np.array([printed[f"top_{side}"] for side in range(4)])
    if np.any(weights <= 0) or np.any(top <= weights.sum(axis=1)):
        raise ValueError("a CDAC weight is not positive, or a top plate is smaller than its array")
    found = {}
    for channel, sides in (("a", (0, 1)), ("b", (2, 3))):
        ratio = np.mean([weights[side] / top[side] for side in sides], axis=0)
        unit = ratio.sum() / 511
        for bit in range(9):
            found[f"weight_{channel} {bit}"] = ratio[bit] / unit
        found[f"dummy_{channel}"] = 1 / unit - 511
    return found


def dcdl_parameters(text):
    """B's delay against its coarse code at no fine unit, and against the count of fine units at 1000."""
    printed = figures(text, [f"delay_{index}" for index in range(26)])
    delay = np.array([printed[f"delay_{index}"] for index in range(26)]) * 1e12
    coarse, fine = delay[:16], delay[16:25]
    if np.any(np.diff(coarse) <= 0) or np.any(np.diff(fine) <= 0):
        raise ValueError("the DCDL delay is not monotonic in its codes")
    found = {f"coarse_ps {code}": coarse[code] - coarse[0] for code in range(16)}
    found.update({f"fine_ps {count}": fine[count] - fine[0] for count in range(9)})
    return found, delay


def cal_parameters(folder, vdd, vref):
    table = waves.read_table(folder / "model_cal" / "cal_probe.txt")
    found = calprobe.measure(table, vdd / 2, CAL_START, CAL_SEGMENT, vref, CAL_CODES)
    return {
        "crossing_pos_ps": found["crossing_ps_pos"],
        "crossing_neg_ps": found["crossing_ps_neg"],
        "slope_pos_v_per_ns": found["slope_v_per_ns_pos"],
        "slope_neg_v_per_ns": found["slope_v_per_ns_neg"],
    }


def nominal_text(text):
    """A corner's header with its mismatch model sections replaced by the nominal ones.

    The comment lines and the seed, which name the sample, go too, so that every run at a corner writes the
    same header and shares its nominal block runs.
    """
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    text = re.sub(r"(?m)^\*.*\n", "", text)
    return re.sub(r"(?mi)^(\.options?\b.*?)\s+seed=\d+", r"\1", text)


def nominal_header(header, folder):
    path = folder / "header_nominal.spice"
    path.write_text(nominal_text(Path(header).read_text()))
    return path


def definitions(netlist_text):
    """{subcircuit name: its text} of a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", netlist_text):
        found.setdefault(match.group(1).lower(), match.group(0))
    return found


def instantiated(text):
    """Subcircuit names that the instance lines of a text call (the last field that is not a parameter)."""
    names = set()
    text = re.sub(r"\n\+", " ", text)
    for line in re.findall(r"(?m)^x\S*\s+.*$", text, flags=re.IGNORECASE):
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 1:
            names.add(fields[-1].lower())
    return names


def deck_key(template, header, netlist):
    """A digest of all that a nominal block run reads: the deck, the header and every subcircuit it reaches."""
    deck = Path(template).read_text()
    cells = definitions(Path(netlist).read_text())
    for name in re.findall(r"(?mi)^\.include\s+spice/(\S+)\.spice\s*$", deck):
        if name.lower() not in cells:
            deck += (ROOT / "spice" / f"{name}.spice").read_text()
    reached, queue = set(), list(instantiated(deck))
    while queue:
        name = queue.pop()
        if name in reached or name not in cells:
            continue
        reached.add(name)
        queue.extend(instantiated(cells[name]))
    digest = hashlib.sha256()
    for part in [deck, Path(header).read_text()] + [cells[name] for name in sorted(reached)]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:16]


def cache_root(folder):
    """The outermost folder above a run that holds a spec folder: the sign-off's own, which a fault's copy
    sits inside too, so a fault reruns only the blocks that its patch reaches."""
    root = None
    for parent in folder.parents:
        if (parent / "spec").is_dir():
            root = parent
    return (root or folder.parent) / "model_blocks"


def shared_run(name, header, netlist, folder):
    """A nominal block run, made once for all runs that read the same deck, header and cells.

    The first run to need it simulates under a lock while the others wait, and the rest read its folder.
    """
    place = cache_root(folder) / f"{name}-{deck_key(ROOT / 'benches' / f'{name}.sp', header, netlist)}"
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (place / "done").exists():
            progress(f"{name} from {place}")
            return (place / name / "run.log").read_text(errors="replace"), place
        text = simulate(name, header, netlist, place)
        (place / "done").touch()
        return text, place


def corner_parameters(runs, vdd, vref):
    """DCDL tables, skew at equal codes, calibration edge and noise from the nominal runs' logs."""
    found = {}
    dcdl, _ = dcdl_parameters(runs["clkcore_dcdl"][0])
    found.update(dcdl)

    # clkcore_skew prints A's instant less B's at equal codes; the model's skew_ps is B's less A's
    found["skew_ps"] = -figures(runs["clkcore_skew"][0], ["skew_ps"])["skew_ps"]

    # The run reads the crossing against B's own instant at 1000, which sits the model's share of the skew
    # away from the nominal instant that the model counts the crossing from.
    edge = cal_parameters(runs["model_cal"][1], vdd, vref)
    for polarity in ("pos", "neg"):
        edge[f"crossing_{polarity}_ps"] += (1 - SKEW_SHARE_A) * found["skew_ps"]
    found.update(edge)

    found["noise_mv"] = figures(runs["comparator"][0], ["noise_uv_estimate"])["noise_uv_estimate"] / 1000
    return {name: float(value) for name, value in found.items()}


def run_parameters(offsets, cdac):
    """Comparator offsets at both common modes and CDAC weights, with this run's mismatch draws."""
    found = figures(offsets, ["offset_a_signal_mv", "offset_b_signal_mv", "offset_a_cal_mv", "offset_b_cal_mv"])
    found.update(cdac_parameters(cdac))
    return found


def block_parameters(folder, header, netlist, vdd, vref, seed):
    """Every block run of one model run.

    Offsets and the CDAC run with this run's draws. The DCDL tables, the skew, the edge and the noise run on
    nominal devices, since mismatch moves them little against what it does to the offsets and the CDAC, and
    every run at a corner shares them. The decks do not depend on each other, so they run side by side: a
    planted fault's copy, which runs once the other benches are done, then takes as long as its longest deck.
    """
    nominal = nominal_header(header, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        offsets = pool.submit(simulate, "comparator_offset", header, netlist, folder)
        cdac = pool.submit(simulate, "model_cdac", header, netlist, folder)
        shared = {name: pool.submit(shared_run, name, nominal, netlist, folder)
                  for name in ("clkcore_dcdl", "clkcore_skew", "model_cal", "comparator")}
        concurrent.futures.wait([offsets, cdac] + list(shared.values()))
    parameters = {"vref": vref, "seed": seed or 1, "skew_share_a": SKEW_SHARE_A}
    parameters.update(run_parameters(offsets.result(), cdac.result()))
    parameters.update(corner_parameters({name: run.result() for name, run in shared.items()}, vdd, vref))
    return parameters


def write_parameters(path, parameters):
    lines = ["# written by begtwin/model.py from the block runs beside this file"]
    for name, value in parameters.items():
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def progress(message):
    # on stderr, because every "name = number" line on stdout is a figure
    print(f"model: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="write the parameter file and stop")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else 0

    parameters = block_parameters(folder, header, netlist, vdd, vref, seed)
    write_parameters(folder / "parameters.txt", parameters)
    for name, value in parameters.items():
        progress(f"{name} {value:.4g}")
    if args.blocks_only:
        return 0

    command = [sys.executable, "-m", "begtwin.modelrun", "--parameters", str(folder / "parameters.txt"),
               "--dir", str(folder / "model")]
    if seed:
        command.append("--sample")
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
