#!/usr/bin/env python3
"""Each device group's share of the comparator offset, on the schematic at tt_1v20_27."""

import argparse
import csv
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from binmod_meas.figures import figures as printed_figures  # noqa: E402

CORNER = "tt_1v20_27"
VIEW = "schematic"

# Instances by subcircuit. Every MOS instance of the deck's cells must fall
# in exactly one group, so that the groups' variances can add up to the whole.
COMPARATOR = "binmod_comp"
GROUPS = [
    ("input_pmos", "input PMOS M1, M7", {COMPARATOR: ["XM1", "XM7"]}),
    ("cross_pmos", "cross-coupled PMOS M2, M8", {COMPARATOR: ["XM2", "XM8"]}),
    ("precharge_pmos", "precharge PMOS M3, M9", {COMPARATOR: ["XM3", "XM9"]}),
    ("input_nmos", "input NMOS M4, M10", {COMPARATOR: ["XM4", "XM10"]}),
    ("cross_nmos", "cross-coupled NMOS M5, M11", {COMPARATOR: ["XM5", "XM11"]}),
    ("evaluate_nmos", "evaluate NMOS M6, M12", {COMPARATOR: ["XM6", "XM12"]}),
    ("buffers", "buffers M13 to M20", {COMPARATOR: [f"XM{n}" for n in range(13, 21)]}),
    ("latch", "NAND latch M21 to M28", {COMPARATOR: [f"XM{n}" for n in range(21, 29)]}),
    ("done_gate", "DONE gate M29 to M40", {COMPARATOR: [f"XM{n}" for n in range(29, 41)]}),
    ("clock_and_flipflop", "binmod_clkbuf and binmod_dff", {"binmod_clkbuf": "*", "binmod_dff": "*"}),
]

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
RUN_SECONDS = 900


class StudyError(Exception):
    pass


def template(out):
    """signoff's own mismatch deck for comp_offset on the schematic, and its offsets at seeds 1 and 2."""
    folder = out / "template"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/binmod.toml", "comp_offset", "--corner", CORNER,
               "--schematic", "--samples", "2", "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "template.log").write_text(result.stdout + result.stderr)
    runs = [folder / "spec" / "comp_offset" / f"{CORNER}_sample_{seed}" for seed in (1, 2)]
    for run in runs:
        for name in ("run.sp", "cells.spice", "run.log"):
            if not (run / name).is_file():
                raise StudyError(f"signoff sim left no {run / name} (exit {result.returncode}, see {out / 'template.log'})")
    run = runs[0]
    init = folder / "spice" / ".spiceinit"
    if not init.is_file() or "set num_threads=1" not in init.read_text():
        raise StudyError(f"{init} is missing or does not hold one thread")
    deck = (run / "run.sp").read_text()
    if "mos_tt_mismatch" not in deck or not re.search(r"^\.option seed=1\b", deck, re.M):
        raise StudyError(f"{run / 'run.sp'} is not a mismatch deck with seed 1")
    offsets = [read_offset(run / "run.log") for run in runs]
    return deck, (run / "cells.spice").read_text(), init.read_text(), offsets


def walk(cells):
    """Each line of the cells file with its subcircuit, and whether it is a MOS instance."""
    current = None
    for line in cells.splitlines():
        match = SUBCKT.match(line)
        if match:
            current = match.group(1)
        elif line.lower().startswith(".ends"):
            current = None
        mos = bool(current and re.match(r"^X\S*\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I))
        yield line, current, mos


def mos_instances(cells):
    """(subcircuit, instance) of every MOS line in the cells file."""
    return [(subckt, line.split()[0]) for line, subckt, mos in walk(cells) if mos]


def in_group(subckt, instance, members):
    chosen = members.get(subckt)
    return chosen == "*" or (chosen is not None and instance.upper() in chosen)


def check_groups(cells):
    instances = mos_instances(cells)
    if not instances:
        raise StudyError("the cells file holds no MOS instance")
    for subckt, instance in instances:
        owners = [name for name, _, members in GROUPS if in_group(subckt, instance, members)]
        if len(owners) != 1:
            raise StudyError(f"{subckt} {instance} is in {len(owners)} groups: {owners}")
    return len(instances)


def switch_off(cells, keep):
    """The cells with mm_ok=0 on every MOS instance that keep() rejects."""
    lines = []
    for line, subckt, mos in walk(cells):
        if mos and not keep(subckt, line.split()[0]):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_offset(log):
    values = [float(value) for name, value in printed_figures(log.read_text()) if name == "offset_mv"]
    if not values:
        raise StudyError(f"{log} has no offset_mv")
    value = values[-1]
    if abs(value) >= 300:
        raise StudyError(f"{log}: offset_mv {value} is the bench's bound, not a threshold")
    return value


def simulate(folder, deck, cells, init, seed):
    folder.mkdir(parents=True, exist_ok=True)
    seeded, count = re.subn(r"^\.option seed=1\b", f".option seed={seed}", deck, flags=re.M)
    if count != 1:
        raise StudyError("the template's .option line was not found")
    (folder / "run.sp").write_text(seeded)
    (folder / "cells.spice").write_text(cells)
    # ngspice reads the run folder's .spiceinit, which loads the kit's OSDI models
    (folder / ".spiceinit").write_text(init)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran past {RUN_SECONDS} s")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{folder}: ngspice exit {result.returncode}")
    return read_offset(folder / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=10, help="seeds per group, 1 to N")
    parser.add_argument("--reference-seeds", type=int, default=20, help="seeds with every device's mismatch")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "offset_share")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "records" / "offset_share.csv")
    args = parser.parse_args(argv)
    if args.seeds < 2 or args.reference_seeds < 2 or not 1 <= args.jobs <= 3:
        parser.error("at least 2 seeds each, and 1 to 3 jobs")

    started = time.monotonic()
    args.out.mkdir(parents=True, exist_ok=True)
    deck, cells, init, signoff_offsets = template(args.out)
    instance_count = check_groups(cells)

    # all devices, then no device (the switch must leave one value), then each group
    runs = []
    for seed in range(1, args.reference_seeds + 1):
        runs.append(("all_devices", seed, cells))
    none = switch_off(cells, lambda subckt, instance: False)
    for seed in (1, 2):
        runs.append(("no_device", seed, none))
    for name, _, members in GROUPS:
        group_cells = switch_off(cells, lambda subckt, instance, m=members: in_group(subckt, instance, m))
        for seed in range(1, args.seeds + 1):
            runs.append((name, seed, group_cells))

    def work(job):
        name, seed, text = job
        return simulate(args.out / name / f"seed_{seed}", deck, text, init, seed)

    offsets, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(job[0], job[1], pool.submit(work, job)) for job in runs]
        for name, seed, future in futures:
            try:
                offsets.setdefault(name, {})[seed] = future.result()
                print(f"{name} seed {seed}: offset_mv = {offsets[name][seed]:.4f}", flush=True)
            except StudyError as error:
                failures.append(str(error))
                print(f"{name} seed {seed}: failed, {error}", flush=True)

    if failures:
        print(f"{len(failures)} runs failed", file=sys.stderr)
        return 1

    # checks on the method
    for seed, expected in zip((1, 2), signoff_offsets):
        if abs(offsets["all_devices"][seed] - expected) > 1e-6:
            raise StudyError(f"seed {seed} with every device gives {offsets['all_devices'][seed]} mV here "
                             f"and {expected} mV under signoff sim")
    if offsets["no_device"][1] != offsets["no_device"][2]:
        raise StudyError("mm_ok=0 on every device still leaves the offset varying with the seed")

    reference = statistics.stdev(offsets["all_devices"].values())
    rows = []
    for name, label, _ in GROUPS:
        values = list(offsets[name].values())
        sigma = statistics.stdev(values)
        rows.append([name, label, f"1-{args.seeds}", len(values), f"{sigma:.4f}",
                     f"{statistics.mean(values):.4f}", f"{100 * sigma ** 2 / reference ** 2:.1f}", VIEW])
    total = sum(float(row[4]) ** 2 for row in rows)
    rows.append(["sum_of_groups", "root sum of squares of the groups", f"1-{args.seeds}",
                 args.seeds * len(GROUPS), f"{total ** 0.5:.4f}", "",
                 f"{100 * total / reference ** 2:.1f}", VIEW])
    values = list(offsets["all_devices"].values())
    rows.append(["all_devices", "every device", f"1-{args.reference_seeds}", len(values),
                 f"{reference:.4f}", f"{statistics.mean(values):.4f}", "100.0", VIEW])
    rows.append(["no_device", "mm_ok=0 on every device", "1-2", 2, "0.0000",
                 f"{offsets['no_device'][1]:.4f}", "0.0", VIEW])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    args.record.parent.mkdir(parents=True, exist_ok=True)
    with args.record.open("w", newline="") as handle:
        handle.write(f"# generated by studies/offset_share.py (make offset-share), comp_offset at {CORNER}, "
                     f"{instance_count} MOS instances\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["group", "devices", "seeds", "runs", "sigma_mv", "mean_mv", "share_pct", "view"])
        writer.writerows(rows)
    samples = args.record.with_name("offset_share_samples.csv")
    with samples.open("w", newline="") as handle:
        handle.write("# generated by studies/offset_share.py (make offset-share), each run's offset\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["group", "seed", "offset_mv"])
        for name in ["all_devices", "no_device"] + [group[0] for group in GROUPS]:
            for seed, value in sorted(offsets[name].items()):
                writer.writerow([name, seed, f"{value:.5f}"])

    for row in rows:
        print(f"{row[0]}: sigma_mv = {row[4]}, share_pct = {row[6]}")
    print(f"runs = {len(runs) + 2}, cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}, wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"offset_share: {error}", file=sys.stderr)
        sys.exit(1)
