"""CPU time of each bench of a sign-off run, from the process table.

Every few seconds it reads the user and system time of each simulator and tool process and the folder it
runs in, until the file named by --stop exists. The last reading of each process is its CPU time, short by
at most one period, and a process that lives less than one period is missed. The summary adds them up by
the bench folder that signoff gives each run (spec/BENCH/CORNER/...).
"""

import argparse
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TOOLS = {"ngspice", "vvp", "iverilog", "openroad", "yosys", "magic", "klayout", "python3", "netgen"}
BENCH = re.compile(r"/spec/([^/]+)/")
TICKS = os.sysconf("SC_CLK_TCK")


def reading(pid):
    """(command, folder, CPU seconds) of one process, or None where it has gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    return command, folder, (int(fields[11]) + int(fields[12])) / TICKS


def watch(stop, period, output):
    last = {}
    while not Path(stop).exists():
        for entry in os.listdir("/proc"):
            if entry.isdigit():
                found = reading(int(entry))
                if found and found[0] in TOOLS:
                    last[int(entry)] = found
        time.sleep(period)
    with open(output, "w") as stream:
        stream.write("pid\tcommand\tcpu_s\tfolder\n")
        for pid, (command, folder, seconds) in sorted(last.items()):
            stream.write(f"{pid}\t{command}\t{seconds:.1f}\t{folder}\n")


def summary(rows):
    """CPU seconds and processes by bench; runs outside a bench folder count under their command."""
    total = defaultdict(lambda: [0.0, 0])
    for command, seconds, folder in rows:
        match = BENCH.search(folder + "/")
        key = match.group(1) if match else f"({command})"
        total[key][0] += seconds
        total[key][1] += 1
    return dict(sorted(total.items(), key=lambda item: -item[1][0]))


def read_rows(path):
    lines = Path(path).read_text().strip().split("\n")
    if not lines or lines[0].split("\t") != ["pid", "command", "cpu_s", "folder"]:
        raise ValueError(f"{path}: not a table of process readings")
    rows = []
    for line in lines[1:]:
        pid, command, seconds, folder = line.split("\t")
        rows.append((command, float(seconds), folder))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--watch", metavar="TABLE", help="write the readings to TABLE")
    parser.add_argument("--stop", default="build/cpu.stop")
    parser.add_argument("--period", type=float, default=5.0)
    parser.add_argument("--summary", metavar="TABLE", help="print the CPU minutes of each bench in TABLE")
    args = parser.parse_args(argv)
    if args.watch:
        watch(args.stop, args.period, args.watch)
    if args.summary:
        grand = 0.0
        for bench, (seconds, count) in summary(read_rows(args.summary)).items():
            grand += seconds
            print(f"{bench}\t{seconds / 60:.1f} min\t{count} processes")
        print(f"total\t{grand / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
