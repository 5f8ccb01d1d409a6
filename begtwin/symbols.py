"""Write an xschem symbol beside each leaf schematic, and the test schematic that places them all.

xschem takes the port order of a schematic's .subckt line from the symbol beside it once there is one, so
every symbol lists its pins in the order of the schematic's own pins (ipin, opin and iopin in file order),
which is the order that spice/ instantiates the leaves by. Inputs are drawn on the left, outputs and the
other inout pins on the right, and the supplies at the bottom left.
"""

import argparse
import re
import sys
from pathlib import Path

PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}\s*$")
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
SUPPLIES = ("VDD", "VREFP", "VSS")
VERSION = "xschem version=3.4.7 file_version=1.2"

HALF_WIDTH = 80  # fits five letters a side at text size 0.2
STUB = 20
PITCH = 20
PLACEMENT_PITCH = 400


def schematic_pins(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        match = PIN.match(line)
        if not match:
            continue
        kind, attributes = match.groups()
        if "sim_pinnumber" in attributes:
            raise ValueError(f"{path}: sim_pinnumber reorders the ports, which this writer does not follow")
        label = re.search(r"\blab=(\S+)", attributes)
        if not label:
            raise ValueError(f"{path}: pin without a label: {line}")
        pins.append((label.group(1), DIRECTIONS[kind]))
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


def layout(pins):
    """Pin name, direction and position in the symbol, in port order."""
    left = [name for name, direction in pins if direction == "in"]
    supplies = [name for name, direction in pins if direction == "inout" and name in SUPPLIES]
    right = [name for name, direction in pins if name not in left and name not in supplies]
    rows = {}
    for row, name in enumerate(left):
        rows[name] = (-HALF_WIDTH - STUB, row * PITCH)
    start = len(left) + 1 if left else 0
    for row, name in enumerate(supplies):
        rows[name] = (-HALF_WIDTH - STUB, (start + row) * PITCH)
    for row, name in enumerate(right):
        rows[name] = (HALF_WIDTH + STUB, row * PITCH)
    return [(name, direction, *rows[name]) for name, direction in pins]


def symbol_text(cell, pins):
    placed = layout(pins)
    bottom = max(y for *_, y in placed) + PITCH
    lines = [
        f"v {{{VERSION}",
        f"* Written by python3 -m begtwin.symbols from cells/{cell}.sch",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # box
    lines += [
        f"L 4 {-HALF_WIDTH} {-PITCH} {HALF_WIDTH} {-PITCH} {{}}",
        f"L 4 {-HALF_WIDTH} {bottom} {HALF_WIDTH} {bottom} {{}}",
        f"L 4 {-HALF_WIDTH} {-PITCH} {-HALF_WIDTH} {bottom} {{}}",
        f"L 4 {HALF_WIDTH} {-PITCH} {HALF_WIDTH} {bottom} {{}}",
    ]

    # pins in port order
    for name, direction, x, y in placed:
        edge = HALF_WIDTH if x > 0 else -HALF_WIDTH
        lines.append(f"L 4 {min(x, edge)} {y} {max(x, edge)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    for name, direction, x, y in placed:
        if x > 0:
            lines.append(f"T {{{name}}} {HALF_WIDTH - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{name}}} {-HALF_WIDTH + 5} {y - 6} 0 0 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-HALF_WIDTH} {-PITCH - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH} {bottom + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def placement_text(cells):
    """Every symbol placed once, each pin on a port named after the cell and the pin (bootsw_VIN).

    Ports rather than labels, because xschem exits non-zero on an input that nothing drives.
    """
    lines = [
        f"v {{{VERSION}",
        "* Written by python3 -m begtwin.symbols from cells/*.sch",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    port = 0
    for index, (cell, pins) in enumerate(cells):
        origin = index * PLACEMENT_PITCH
        lines.append(f"C {{{cell}.sym}} {origin} 0 0 0 {{name=x{cell}}}")
        for name, _, x, y in layout(pins):
            flip = 1 if x > 0 else 0
            lines.append(f"C {{iopin.sym}} {origin + x} {y} 0 {flip} {{name=p{port} lab={cell}_{name}}}")
            port += 1
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    parser.add_argument("--placement", type=Path, default=Path("tests/cases/symbols.sch"))
    args = parser.parse_args(argv)
    schematics = sorted(args.cells.glob("*.sch"))
    if not schematics:
        raise SystemExit(f"{args.cells}: no schematics")
    cells = []
    for schematic in schematics:
        pins = schematic_pins(schematic)
        schematic.with_suffix(".sym").write_text(symbol_text(schematic.stem, pins))
        cells.append((schematic.stem, pins))
        print(f"{schematic.with_suffix('.sym')}: {len(pins)} pins", file=sys.stderr)
    args.placement.write_text(placement_text(cells))


if __name__ == "__main__":
    main()
