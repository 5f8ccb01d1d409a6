"""Input delays of the engine's constraint file, as the converter's timing rows compare them."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "flow/begtwin_ctrl.sdc"
PORTS = ("DA[*]", "DB[*]", "DONEA", "DONEB", "PHA")
INPUT_DELAY = re.compile(r"^set_input_delay\s+(?:-(min|max)\s+)?([0-9.]+)\s+-clock\s+CK\s+"
                         r"\[get_ports\s+(?:\{([^}]+)\}|([^\s\]{}]+))\]\s*$")


def input_delays(path=CONSTRAINTS):
    """{port: {"min": ns, "max": ns}} for every input that the converter drives.

    Only literal delays against CK are read. A set_input_delay line in any other form, or a port left
    without both bounds, fails, so that the rows never compare against a number the flow does not use.
    """
    delays = {}
    for line in Path(path).read_text().split("\n"):
        line = line.strip()
        if not line.startswith("set_input_delay"):
            continue
        match = INPUT_DELAY.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable input delay '{line}'")
        bound, value, group, single = match.groups()
        ports = group or single
        for port in ports.split():
            for which in ([bound] if bound else ["min", "max"]):
                delays.setdefault(port, {})[which] = float(value)
    for port in PORTS:
        if set(delays.get(port, {})) != {"min", "max"}:
            raise ValueError(f"{path}: {port} has no literal minimum and maximum input delay")
    return delays
