#!/usr/bin/env python3
"""Write the calling ngspice's own CPU time into ngspice_cpu.txt in its run folder."""

import os
import sys
from pathlib import Path


def process(pid):
    """Name, parent and user plus system seconds of one process, from /proc."""
    name = Path(f"/proc/{pid}/comm").read_text().strip()
    stat = Path(f"/proc/{pid}/stat").read_text()
    fields = stat.rsplit(")", 1)[1].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def main():
    # ngspice starts its shell commands through sh, so the caller is found by
    # walking up the parents rather than taken as the direct parent
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = process(pid)
        if name == "ngspice":
            Path("ngspice_cpu.txt").write_text(f"ngspice_cpu_s {seconds:.2f}\n")
            return 0
        pid = parent
    print("ngspice_cpu: no ngspice among the parents", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
