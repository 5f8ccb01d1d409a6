import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
PLACEMENT = ROOT / "tests" / "cases" / "symbols.sch"
KIT_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def netlist(schematic, out_dir, home, library=None):
    out_dir.mkdir(parents=True, exist_ok=True)
    name = f"{schematic.stem}.spice"
    log = out_dir / f"{schematic.stem}.log"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT_RC), "--tcl", "set undo_type memory",
               "-o", str(out_dir), "-N", name, "-l", str(log), schematic.name]

    # The kit's xschemrc sources its menus from $PDK_ROOT/$PDK and stops there on any other PDK.
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    env.pop("XSCHEM_USER_LIBRARY_PATH", None)
    if library:
        env["XSCHEM_USER_LIBRARY_PATH"] = str(library)

    result = subprocess.run(command, cwd=schematic.parent, env=env, capture_output=True, text=True, timeout=120)
    target = out_dir / name
    report = log.read_text() if log.is_file() else result.stdout + result.stderr
    assert result.returncode == 0, f"xschem exit {result.returncode} on {schematic}:\n{report}"
    assert target.is_file() and target.stat().st_size, f"xschem wrote no netlist of {schematic}:\n{report}"
    return target.read_text()


def logical_lines(text):
    """Lines with their continuations joined, the comment marks of the top cell kept."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\*?\+", line) and lines:
            lines[-1] += " " + line.lstrip("*+ ")
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lstrip("*").lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"no .subckt line of {cell}")


def pin_directions(text):
    directions = {}
    for line in text.splitlines():
        match = re.match(r"^\*\.(ipin|opin|iopin) (\S+)$", line)
        if match:
            directions[match.group(2)] = {"ipin": "in", "opin": "out", "iopin": "inout"}[match.group(1)]
    return directions


def instance_line(text, name):
    for line in logical_lines(text):
        if line.lstrip("*").lower().startswith(".ends"):
            break
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words
    raise AssertionError(f"no instance {name} in the top cell")


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            direction = re.search(r"\bdir=(\S+?)[\s}]", line)
            assert name and direction, f"{path}: pin without a name or direction: {line}"
            pins.append((name.group(1), direction.group(1)))
    return pins


@pytest.fixture(scope="module")
def home(tmp_path_factory):
    # xschem exits 1 without a netlist where HOME has no .xschem folder
    path = tmp_path_factory.mktemp("home")
    (path / ".xschem").mkdir()
    return path


@pytest.fixture(scope="module")
def schematic_netlists(tmp_path_factory, home):
    """Each leaf netlisted from a copy of its schematic with no symbol beside it."""
    assert KIT_RC.is_file(), f"missing kit xschemrc: {KIT_RC}"
    work = tmp_path_factory.mktemp("alone")
    netlists = {}
    for cell in CELLS:
        copy = work / cell / f"{cell}.sch"
        copy.parent.mkdir()
        shutil.copy(ROOT / "cells" / f"{cell}.sch", copy)
        netlists[cell] = netlist(copy, work / cell / "out", home)
    return netlists


@pytest.fixture(scope="module")
def placement_netlist(tmp_path_factory, home):
    assert KIT_RC.is_file(), f"missing kit xschemrc: {KIT_RC}"
    work = tmp_path_factory.mktemp("placement")
    return netlist(PLACEMENT, work, home, library=ROOT / "cells")


def test_cells_found():
    assert len(CELLS) >= 9, CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_follow_schematic_ports(cell, schematic_netlists):
    symbol = ROOT / "cells" / f"{cell}.sym"
    assert symbol.is_file(), f"{cell} has no symbol"
    ports = subckt_ports(schematic_netlists[cell], cell)
    directions = pin_directions(schematic_netlists[cell])
    assert symbol_pins(symbol) == [(port, directions[port]) for port in ports]


@pytest.mark.parametrize("cell", CELLS)
def test_placed_symbol_nets_follow_ports(cell, schematic_netlists, placement_netlist):
    words = instance_line(placement_netlist, f"x{cell}")
    assert words[-1] == cell
    assert words[1:-1] == [f"{cell}_{port}" for port in subckt_ports(schematic_netlists[cell], cell)]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_netlist_unchanged_by_symbol(cell, schematic_netlists):
    built = ROOT / "build" / "cells" / f"{cell}.spice"
    assert built.is_file(), f"{built} is missing, run make netlists"
    text = built.read_text()
    assert subckt_ports(text, cell) == subckt_ports(schematic_netlists[cell], cell)
    assert text.splitlines()[1:] == schematic_netlists[cell].splitlines()[1:]
