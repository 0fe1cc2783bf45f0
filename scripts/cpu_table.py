#!/usr/bin/env python3
"""CPU minutes by bench and corner from a finished signoff run or signoff sim folder."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_FILE = "ngspice_cpu.txt"
CPU_LINE = re.compile(r"^ngspice_cpu_s (\d+(?:\.\d*)?)$")
COMMAND_CPU = re.compile(r"^(?:flow|command)_cpu_s = (\d+(?:\.\d*)?)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_\d+$")


class TableError(Exception):
    pass


def deck_seconds(run):
    """ngspice's own user and system seconds, which every deck writes before it ends."""
    record = run / CPU_FILE
    if not record.is_file():
        raise TableError(f"{run}: no {CPU_FILE}, so the deck stopped early or has no CPU line")
    lines = record.read_text().splitlines()
    match = CPU_LINE.match(lines[0].strip()) if len(lines) == 1 else None
    if not match:
        raise TableError(f"{record}: can't read {lines!r} as 'ngspice_cpu_s SECONDS'")
    return float(match.group(1))


def command_seconds(run):
    """What a command bench's own log says of its children, or None."""
    logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
    if not logs:
        raise TableError(f"{run}: no command.log or run.log")
    log = logs[0]
    text = log.read_text(errors="replace").splitlines()
    lines = [line for line in text if line.startswith(("flow_cpu_s", "command_cpu_s"))]
    if len(lines) > 1:
        raise TableError(f"{log}: {len(lines)} lines of its own CPU")
    if not lines:
        return None
    match = COMMAND_CPU.match(lines[0])
    if not match:
        raise TableError(f"{log}: can't read {lines[0]!r} as its own CPU in seconds")
    return float(match.group(1))


def place(folder, run):
    """Group (a fault, or none), bench and corner of one run folder under spec/."""
    parts = run.relative_to(folder).parts
    at = parts.index("spec")
    if len(parts) < at + 3:
        raise TableError(f"{run}: no bench and corner in its path")
    group = "/".join(parts[:at])
    bench, corner = parts[at + 1], parts[at + 2]
    sample = SAMPLE.match(corner)
    return group, bench, sample.group(1) if sample else corner


def collect(folder):
    """Seconds and run counts by (group, bench, corner), and the runs whose own CPU is not seen."""
    seconds = defaultdict(float)
    runs = defaultdict(int)
    unseen = []
    marks = ("run.log", "run.log.cmd", "run.sp", "command.log", "command.log.cmd")
    folders = sorted({path.parent for mark in marks for path in folder.rglob(mark)})
    if not folders:
        raise TableError(f"{folder}: no run folder anywhere")
    for run in folders:
        if not (run / "run.log").is_file() and not (run / "command.log").is_file():
            raise TableError(f"{run}: no run.log")
        if "spec" not in run.relative_to(folder).parts:
            # a fault's own build and sub-run logs, signoff's work
            unseen.append(run.relative_to(folder))
            continue
        key = place(folder, run)
        direct = (run / "run.log.cmd").is_file() or (run / "command.log.cmd").is_file()
        if (run / "run.sp").is_file():
            # Decks that a command bench writes itself carry no CPU line.
            if not direct and not (run / CPU_FILE).is_file():
                unseen.append(run.relative_to(folder))
            else:
                seconds[key] += deck_seconds(run)
        else:
            # A command bench's decks sit in folders of their own below it
            # and are counted there, so only its other children are missing.
            own = command_seconds(run)
            if own is None:
                unseen.append(run.relative_to(folder))
            else:
                seconds[key] += own
        if direct:
            runs[key] += 1
    return seconds, runs, unseen


def table(seconds, runs, unseen):
    lines = ["| Bench | Corner | Runs | CPU (min) |", "|---|---|---:|---:|"]
    for group, bench, corner in sorted(seconds, key=lambda key: (key[0] != "", key)):
        name = f"{bench} ({group})" if group else bench
        value = seconds[(group, bench, corner)] / 60
        lines.append(f"| {name} | {corner} | {runs[(group, bench, corner)]} | {value:.2f} |")
    total = sum(seconds.values()) / 60
    lines.append(f"| Total | | {sum(runs.values())} | {total:.2f} |")
    if unseen:
        lines.append("")
        lines.append("Not counted (runs with no CPU record of their own):")
        lines.extend(f"- {run}" for run in unseen)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a finished run folder, for example build/signoff/binmod")
    args = parser.parse_args()
    try:
        if not args.folder.is_dir():
            raise TableError(f"{args.folder}: no such folder")
        print(table(*collect(args.folder)))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
