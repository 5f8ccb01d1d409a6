"""Merge identical parallel devices of an extracted netlist into one instance with m.

Magic extracts every finger of a transistor, and every unit of a capacitor array, as its own device, which
about quadruples the PSP devices of the clock core and slows every transient that holds it. Devices that are
identical and in parallel (same model, gate, bulk and parameters, the same channel nets with the same
junction areas and perimeters, in either order) become one instance with m, which ngspice evaluates once.
They do not become one device with ng: PSP gives a many-finger device about 30 % less gate capacitance than
the same fingers drawn apart, at 0.27 um a finger. Devices merged by m share one mismatch draw, as they do in
the schematic. Capacitors and every other line pass unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)


def parameters(text, line):
    values = {}
    for item in text.split():
        name, sep, value = item.partition("=")
        if not sep:
            raise ValueError(f"unparsed parameter '{item}' in: {line}")
        values[name.lower()] = value
    for name in ("w", "l"):
        if name not in values:
            raise ValueError(f"no {name} in: {line}")
    if values.pop("m", "1") not in ("1", "1.0"):
        raise ValueError(f"m other than 1 in an extracted device: {line}")
    return values


def merge(lines):
    """The netlist with identical parallel MOS devices merged, and the number of devices before and after."""
    groups = {}
    order = []
    before = 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        drain_side = (drain, values.get("ad", "0"), values.get("pd", "0"))
        source_side = (source, values.get("as", "0"), values.get("ps", "0"))
        common = tuple(sorted((k, v) for k, v in values.items() if k not in ("ad", "pd", "as", "ps")))
        key = (model.lower(), gate, bulk, common, *sorted((drain_side, source_side)))
        if key not in groups:
            groups[key] = [line, 0]
            order.append(key)
        groups[key][1] += 1
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
        else:
            line, count = groups[item]
            out.append(line if count == 1 else f"{line} m={count}")
    return out, before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text = args.source.read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{args.source}: no subcircuit in it")
    lines, before, after = merge(text.split("\n"))
    args.target.write_text("\n".join(lines))
    print(f"{args.source}: {before} MOS devices merged into {after}", file=sys.stderr)


if __name__ == "__main__":
    main()
