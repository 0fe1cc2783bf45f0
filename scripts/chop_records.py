#!/usr/bin/env python3
"""Records of make chop: each seed's chopped pair, and the window's own pattern from long model runs."""

import argparse
import csv
import json
import re
import subprocess
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from binmod_meas import density as transistor_density  # noqa: E402
from binmod_meas.figures import figures as printed_figures  # noqa: E402

BENCH = "chop_residual"
NEEDED = ["d_straight", "d_crossed", "error_straight_pct", "error_crossed_pct", "residual_signed_pct",
          "resolution_pct"]
CELLS = ["binmod_inmux", "binmod_core", "binmod_dac", "binmod_clkbuf", "binmod_lf"]

# long model runs: the amplitude sweep's settling, then 2^18 cycles
LONG_SETTLE = model_bench.SETTLE
LONG_CYCLES = 4 * model_bench.POINTS

# the two offsets, volts at the comparator, that map the model's offset onto a seed's
CALIBRATION_STEP = 2e-3

# Verilator builds at once, and the model runs' tags by kind of offset
MODEL_JOBS = 4
COMPARATOR_TAG, EQUIVALENT_TAG, LOW_TAG, HIGH_TAG = 1000, 2000, 3001, 3002


class RecordError(Exception):
    pass


def samples(run, corner):
    """Sample folders of the bench at the corner, by seed."""
    found = {}
    for folder in (run / "spec" / BENCH).glob(f"{corner}_sample_*"):
        found[int(folder.name.rsplit("_", 1)[1])] = folder
    if not found:
        raise RecordError(f"{run} holds no sample of {BENCH} at {corner}")
    return dict(sorted(found.items()))


def seed_figures(folder):
    """The bench's figures of one sample, or the reason it has none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "no command.log"
    values = {name: float(value) for name, value in printed_figures(log.read_text(errors="replace"))}
    missing = [name for name in NEEDED if name not in values]
    if missing:
        last = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-1:]
        return None, f"no {', '.join(missing)} ({last[0][:160] if last else 'empty log'})"
    return values, None


def views(folder):
    """How each cell was simulated, from the cells file signoff wrote for the run."""
    text = (folder / "cells.spice").read_text(errors="replace")
    found = {}
    for cell in CELLS:
        match = re.search(rf"^\* {cell}, (.+)$", text, re.M)
        if not match:
            raise RecordError(f"{folder / 'cells.spice'} has no {cell}")
        found[cell] = match.group(1)
    return found


def same_cells(folders):
    """Seeds whose cells differ from the first seed's, which a rebuild during the run would cause."""
    texts = {seed: (folder / "cells.spice").read_bytes() for seed, folder in folders.items()
             if (folder / "cells.spice").exists()}
    first = texts[min(texts)]
    return [seed for seed, text in texts.items() if text != first]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RecordError("git can't name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def sigma(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else float("nan")


def write_csv(path, comments, header, rows):
    """A CSV file whose first lines are comments."""
    with open(path, "w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def write_seeds(path, rows, failed, source):
    columns = ["error_straight_pct", "error_crossed_pct", "residual_signed_pct", "d_straight", "d_crossed",
               "resolution_pct"]
    comments = [*source, *(f"seed {seed}: no figures, {reason}" for seed, reason in failed.items())]
    table = [[seed, *(f"{values[name]:.6g}" for name in columns)] for seed, values in rows.items()]
    for label, statistic in (("mean", np.mean), ("sigma", sigma)):
        table.append([label, *(f"{statistic([values[name] for values in rows.values()]):.4g}"
                               for name in columns[:3]), "", "", ""])
    write_csv(path, comments, ["seed", *columns], table)


# the window's own pattern, from the noiseless model

def model_pair(parameters, offset, folder, tag):
    """Window and long-run errors of both phases for the model at one comparator offset."""
    values = dict(parameters, OFFSET=offset, NOISE=0.0, INPUT_NOISE_DENSITY=0.0)
    model, _ = model_bench.build(values, folder, seed=tag, icarus=False)
    weight = transistor_density.weights()
    vin = transistor_density.CHOP_INPUT
    window, long = {}, {}
    for phase, sign in (("straight", 1), ("crossed", -1)):
        bits, _ = model_bench.simulate(model, folder, f"pattern_{tag}_{phase}", LONG_SETTLE + LONG_CYCLES,
                                       dc=sign * vin)
        window[phase] = float(weight @ bits[transistor_density.SETTLE:transistor_density.RISES] / weight.sum())
        long[phase] = float(np.mean(bits[LONG_SETTLE:]))
    shutil.rmtree(folder / f"verilator_seed{tag}", ignore_errors=True)
    return (transistor_density.chop_pair(window["straight"], window["crossed"], vin),
            transistor_density.chop_pair(long["straight"], long["crossed"], vin))


def model_pairs(parameters, offsets, folder):
    """model_pair at each offset, by tag, a few Verilator builds at a time."""
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(MODEL_JOBS) as pool:
        futures = {tag: pool.submit(model_pair, parameters, offset, folder, tag) for tag, offset in offsets.items()}
        return {tag: future.result() for tag, future in futures.items()}


def half_difference(pair):
    """The part of a pair's errors that keeps its sign when the input flips, % FS."""
    return (pair["error_straight_pct"] - pair["error_crossed_pct"]) / 2


def offset_runs(run, corner):
    """comp_offset's offset in volts for each seed of a signoff sim comp_offset folder."""
    found = {}
    for folder in (run / "spec" / "comp_offset").glob(f"{corner}_sample_*"):
        values = {}
        for log in folder.glob("*.log"):
            values.update(printed_figures(log.read_text(errors="replace")))
        if "offset_mv" not in values:
            raise RecordError(f"{folder} printed no offset_mv")
        found[int(folder.name.rsplit("_", 1)[1])] = float(values["offset_mv"]) * 1e-3
    if not found:
        raise RecordError(f"{run} holds no sample of comp_offset at {corner}")
    return found


def comparator_offsets(folders, extra):
    """Each seed's comparator offset in volts: the fit of its own chop_residual run, else comp_offset's run.

    Both come from comp_offset on the core and clock buffer alone under the
    seed, so a seed found in both must agree.
    """
    found = {}
    for seed, folder in folders.items():
        path = folder / "parameters.json"
        if path.exists():
            found[seed] = json.loads(path.read_text())["OFFSET"]
    for seed, offset in extra.items():
        if seed in found and abs(found[seed] - offset) > 1e-6:
            raise RecordError(f"seed {seed}: comp_offset gave {offset * 1e3:.4g} mV alone and "
                              f"{found[seed] * 1e3:.4g} mV in chop_residual's fit")
        found.setdefault(seed, offset)
    return dict(sorted(found.items()))


def pattern(rows, offsets, parameters, folder):
    """The model's pair at each seed's comparator offset, and at the offset that gives each pair's half difference."""
    # The tag is also the model's noise seed, which a noiseless run ignores.
    fitted = parameters["OFFSET"]
    tags = {COMPARATOR_TAG + seed: offset for seed, offset in offsets.items()}
    tags.update({LOW_TAG: fitted, HIGH_TAG: fitted + CALIBRATION_STEP})
    pairs = model_pairs(parameters, tags, folder)
    low, high = pairs[LOW_TAG][1], pairs[HIGH_TAG][1]
    slope = (half_difference(high) - half_difference(low)) / CALIBRATION_STEP
    if abs(slope) < 1e-3:
        raise RecordError(f"the model's offset barely moves its pair ({slope:g} % FS a volt)")
    equivalent = {EQUIVALENT_TAG + seed: fitted + (half_difference(values) - half_difference(low)) / slope
                  for seed, values in rows.items()}
    pairs.update(model_pairs(parameters, equivalent, folder))

    found = {}
    for seed in sorted(set(offsets) | set(rows)):
        row = {}
        if seed in offsets:
            window, long = pairs[COMPARATOR_TAG + seed]
            row.update(comparator_offset_mv=offsets[seed] * 1e3,
                       comparator_window_residual_pct=window["residual_signed_pct"],
                       comparator_long_residual_pct=long["residual_signed_pct"])
        if seed in rows:
            window, long = pairs[EQUIVALENT_TAG + seed]
            row.update(seed_half_difference_pct=half_difference(rows[seed]),
                       equivalent_offset_mv=equivalent[EQUIVALENT_TAG + seed] * 1e3,
                       equivalent_window_half_difference_pct=half_difference(window),
                       equivalent_window_residual_pct=window["residual_signed_pct"],
                       equivalent_long_residual_pct=long["residual_signed_pct"])
        found[seed] = row
    return found, slope


PATTERN_COLUMNS = ["comparator_offset_mv", "comparator_window_residual_pct", "comparator_long_residual_pct",
                   "seed_half_difference_pct", "equivalent_offset_mv", "equivalent_window_half_difference_pct",
                   "equivalent_window_residual_pct", "equivalent_long_residual_pct"]


def pattern_summary(found):
    summary = {}
    for kind in ("comparator", "equivalent"):
        window = [row[f"{kind}_window_residual_pct"] for row in found.values() if f"{kind}_window_residual_pct" in row]
        long = [row[f"{kind}_long_residual_pct"] for row in found.values() if f"{kind}_long_residual_pct" in row]
        if not window:
            continue
        summary[f"{kind}_offsets"] = len(window)
        summary[f"{kind}_window_residual_sigma_pct"] = sigma(window)
        summary[f"{kind}_window_residual_worst_pct"] = max(map(abs, window))
        summary[f"{kind}_long_residual_worst_pct"] = max(map(abs, long))
        summary[f"{kind}_window_minus_long_sigma_pct"] = sigma(np.subtract(window, long))
    return summary


def write_pattern(path, found, slope, source):
    summary = pattern_summary(found)
    comments = [*source, f"the model's half difference moves {slope * 1e-3:.4g} % FS for 1 mV of comparator offset",
                *(f"{name} = {value:.4g}" for name, value in summary.items())]
    table = [[seed, *(f"{row[name]:.6g}" if name in row else "" for name in PATTERN_COLUMNS)]
             for seed, row in found.items()]
    write_csv(path, comments, ["seed", *PATTERN_COLUMNS], table)
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the signoff sim folder of make chop")
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--seeds", type=int, required=True, help="how many seeds the run was asked for")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--offsets", type=Path,
                        help="a signoff sim comp_offset folder, for seeds whose chop_residual run has no fit")
    args = parser.parse_args()

    try:
        folders = samples(args.run, args.corner)
        failed = {seed: "the run made no folder for it" for seed in range(1, args.seeds + 1) if seed not in folders}
        rows = {}
        for seed, folder in folders.items():
            values, reason = seed_figures(folder)
            if values is None:
                failed[seed] = reason
            else:
                rows[seed] = values
        if len(rows) < 2:
            raise RecordError(f"{len(rows)} seeds of {args.seeds} gave figures, too few for a sigma")
        first = folders[min(rows)]
        view = ", ".join(f"{cell} {how}" for cell, how in views(first).items())
        differ = same_cells({seed: folders[seed] for seed in rows})
        source = [f"generated by scripts/chop_records.py (make chop) from {args.run}",
                  f"{BENCH} at {args.corner}, mismatch seeds {min(rows)} to {max(rows)}, commit {commit()}",
                  f"view: {view}",
                  f"cells differ from seed {min(rows)}'s in seeds {', '.join(map(str, differ))}" if differ
                  else "every seed ran on the same cells"]
        write_seeds(args.records / "chop.csv", rows, dict(sorted(failed.items())), source)

        parameters = json.loads((first / "parameters.json").read_text())
        extra = offset_runs(args.offsets, args.corner) if args.offsets else {}
        offsets = comparator_offsets(folders, extra)
        found, slope = pattern(rows, offsets, parameters, args.run / "pattern")
        offsets_from = f" and {args.offsets}" if args.offsets else ""
        summary = write_pattern(args.records / "chop_pattern.csv", found, slope,
                                [f"generated by scripts/chop_records.py (make chop): noiseless model fitted in "
                                 f"{first} with only OFFSET changed, {transistor_density.WINDOW}-cycle window "
                                 f"after {transistor_density.SETTLE} and {LONG_CYCLES} cycles after {LONG_SETTLE}",
                                 f"comparator offsets from comp_offset in {args.run}{offsets_from}, "
                                 f"equivalent offsets from each pair's half difference, commit {commit()}"])
    except (RecordError, model_bench.BenchError, transistor_density.MeasureError, OSError) as error:
        print(f"chop_records: {error}", file=sys.stderr)
        return 1

    chopped = [values["residual_signed_pct"] for values in rows.values()]
    straight = [values["error_straight_pct"] for values in rows.values()]
    print(f"seeds = {len(rows)}")
    print(f"straight_sigma_pct = {sigma(straight):.4g}")
    print(f"residual_mean_pct = {np.mean(chopped):.4g}")
    print(f"residual_sigma_pct = {sigma(chopped):.4g}")
    for name, value in summary.items():
        print(f"{name} = {value:.4g}")
    if failed:
        print(f"chop_records: no figures for seeds {', '.join(map(str, sorted(failed)))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
