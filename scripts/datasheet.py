#!/usr/bin/env python3
"""Binmod datasheet: finished runs into doc/records/, and doc/datasheet.md from those records alone.

python3 scripts/datasheet.py                     the datasheet and its figures from doc/records/
python3 scripts/datasheet.py record RUN [RUN ...] a finished signoff run (and others) into doc/records/
"""

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from binmod_meas.figures import figures as printed_figures  # noqa: E402

CORNERS = ["tt_1v20_27", "ss_1v08_125", "ss_1v08_m40", "ff_1v32_m40"]
DENSITY_INPUTS = {"d_m400": -0.4, "d_0": 0.0, "d_p400": 0.4}
FULL_SCALE_V = 1.0
OFFSET_STEP_MV = 0.25


class RecordError(Exception):
    """A record that exists but can't be read."""


def missing(reason):
    return f"not recorded ({reason})"


# reading the records

def read_csv(path, header):
    """Rows of a record as dicts of the header's columns, comment lines skipped. None when the file is absent."""
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path.name} is empty")
    reader = csv.reader(io.StringIO("\n".join(lines)))
    found = next(reader)

    # later columns (the model's SNDR at each seed) are kept but not read
    if found[:len(header)] != header:
        raise RecordError(f"{path.name} has the header {found}, expected {header} first")
    rows = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(found):
            raise RecordError(f"{path.name} line {number} has {len(row)} fields, expected {len(found)}")
        rows.append(dict(zip(header, row)))
    return rows


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number")


def read_table(path):
    """Status of each row in signoff's table.md, by about text and limit."""
    if not path.is_file():
        return {}
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{path.parent.name}/{path.name}: can't read {line!r}")
        status[(cells[0], cells[1])] = cells[7]
    return status


def read_runs(path):
    """The runs named in run.txt, in order, with the record's own lines."""
    if not path.is_file():
        return None
    runs, info = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, value = line.partition(" = ")
        if not value:
            raise RecordError(f"run.txt: can't read {line!r}")
        if key == "run":
            parts = [part.strip() for part in value.split("|")]
            if len(parts) != 5:
                raise RecordError(f"run.txt: can't read {line!r}")
            runs.append(dict(zip(["label", "folder", "kind", "verdict", "finished"], parts)))
        else:
            info.setdefault(key, []).append(value)
    return runs, info


class Records:
    def __init__(self, folder):
        self.folder = folder
        runs = read_runs(folder / "run.txt")
        self.runs, self.info = runs if runs else ([], {})
        self.order = [run["label"] for run in self.runs]
        self.rows = read_csv(folder / "rows.csv", ["row", "about", "figure", "min", "max", "unit", "stretch"])
        values = {}
        main = read_csv(folder / "values.csv", ["row", "where", "value", "unit", "netlist"])
        if main is not None and self.order:
            values[self.order[0]] = (main, read_table(folder / "table.md"))
        for label in self.order[1:]:
            extra = read_csv(folder / "runs" / label / "values.csv", ["row", "where", "value", "unit", "netlist"])
            if extra is not None:
                values[label] = (extra, read_table(folder / "runs" / label / "table.md"))
        self.values = values
        self.figures = read_csv(folder / "figures.csv", ["bench", "where", "name", "value", "view", "run"])
        for row in self.figures or []:
            row["number"] = number(row["value"], f"figures.csv {row['bench']} {row['name']}")
        self.share = read_csv(folder / "offset_share.csv",
                              ["group", "devices", "seeds", "runs", "sigma_mv", "mean_mv", "share_pct", "view"])
        self.samples = read_csv(folder / "offset_share_samples.csv", ["group", "seed", "offset_mv"])
        self.macro = read_csv(folder / "macro.csv", ["pin", "layer", "x0", "y0", "x1", "y1"])

    def figure(self, bench, name, where):
        """The value printed last under a name, from the earliest run in run.txt that has it."""
        hits = [row for row in self.figures or [] if row["bench"] == bench and row["name"] == name
                and row["where"] == where]
        if not hits:
            return None
        rank = {label: index for index, label in enumerate(self.order)}
        first = min(rank.get(row["run"], len(rank)) for row in hits)
        return [row for row in hits if rank.get(row["run"], len(rank)) == first][-1]

    def model(self, corner, name, header):
        return read_csv(self.folder / "model" / corner / name, header)


# recording finished runs

LOGS = ("run.log", "post.log", "command.log")
MODEL_FILES = ("sndr.csv", "dc_sweep.csv")
MODEL_OPTIONAL = ("peak_spectrum.csv", "summary.txt")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by (?:magic|the project)\b", re.I | re.M)


def generated(source):
    return f"# generated by scripts/datasheet.py record (make record) from {source}\n"


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path):
    if not path.is_file():
        raise RecordError(f"missing {path}")
    return path


def transistor_view(folder):
    """What the run simulated: the extracted macro, its extracted leaves (naming any
    schematic one), or the schematic."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return "schematic"
    text = cells.read_text(errors="replace")
    extracted = set(EXTRACTED.findall(text))
    present = set(SUBCKT.findall(text)) & set(LEAVES + ("binmod_inmux",))
    if "binmod_macro" in extracted:
        return "extracted macro"
    if not extracted:
        return "schematic"
    schematic = sorted(present - extracted)
    if not schematic and extracted >= set(LEAVES):
        return "extracted leaves"
    view = "extracted " + ", ".join(sorted(extracted))
    return view + ("; schematic " + ", ".join(schematic) if schematic else "")


LEAVES = ("binmod_core", "binmod_lf", "binmod_dac", "binmod_clkbuf")
SUBCKT = re.compile(r"^\.subckt\s+(\w+)", re.I | re.M)
LOGIC_VIEWS = {"decim_bench": "RTL, Icarus", "decim_reset": "RTL, Icarus", "decim_flow": "routed layout, OpenROAD"}

# figures of the density bench (and the agreement bench of older runs) that
# set the model against the transistors
AGAINST = {"agreement_pct", "density_pct", "speed_ratio"}


def figure_view(bench, name, folder):
    if bench in LOGIC_VIEWS:
        return LOGIC_VIEWS[bench]
    view = transistor_view(folder)
    if bench == "model":
        return "model"
    if bench in ("density", "agreement"):
        if name.startswith("model_"):
            return "model"
        if name in AGAINST:
            return f"model against {view}"
    return view


def log_figures(folder):
    found = []
    for log in (folder / name for name in LOGS):
        if log.is_file():
            found += printed_figures(log.read_text(errors="replace"))
    return found


def figures(run, label):
    """Every 'name = value' line of each bench run folder's logs, in the order printed."""
    rows = []
    for folder in sorted(path for path in (run / "spec").glob("*/*") if path.is_dir()):
        bench, where = folder.parent.name, folder.name
        if not any((folder / name).is_file() for name in LOGS):
            raise RecordError(f"{folder} has no run.log or command.log")
        for name, value in log_figures(folder):
            rows.append([bench, where, name, value, figure_view(bench, name, folder), label])

        # A command bench runs the project's decks in folders of its own (the
        # model's comp_noise at the corner), and their cells are the bench's.
        if (folder / "command.log").is_file():
            # The filter's fixture deck prints a conductance and a capacitance
            # for each of its devices, 300 of them on the drawn filter, which
            # the datasheet never shows.
            for deck in sorted(path for path in folder.iterdir()
                               if (path / "run.log").is_file() and path.name != "passives"):
                view = transistor_view(folder)
                for name, value in log_figures(deck):
                    rows.append([f"{bench}/{deck.name}", where, name, value, view, label])
    return rows


def model_records(run, target, taken, absent):
    """The model bench's tables at each corner of one run."""
    copied = []
    for folder in sorted((run / "spec" / "model").glob("*")):
        if not folder.is_dir():
            continue
        corner = folder.name
        if corner in taken:
            raise RecordError(f"model results at {corner} come from both {taken[corner]} and {run}")
        taken[corner] = run
        destination = target / "model" / corner
        destination.mkdir(parents=True, exist_ok=True)
        for name in MODEL_FILES:
            source = need(folder / name)
            (destination / name).write_text(generated(shown(source)) + source.read_text())

        # An older model bench wrote neither, and the datasheet says so.
        for name in MODEL_OPTIONAL:
            source = folder / name
            if source.is_file():
                (destination / name).write_text(generated(shown(source)) + source.read_text())
            else:
                absent.append(f"{corner} {name}")
        copied.append(corner)
    return copied


def inputs_changed(report):
    """Inputs of the run whose content differs from the project's files now."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if name.startswith("build/") or not path.is_file():
            continue
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def lef_rows(path):
    """The macro's size and each pin's rectangle from Magic's LEF abstract."""
    rows, pin, layer = [], None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            rows.append(["SIZE", "", "0", "0", words[1], words[3]])
        elif words[0] == "PIN":
            pin = words[1]
        elif words[0] == "LAYER" and pin:
            layer = words[1]
        elif words[0] == "RECT" and pin:
            rows.append([pin, layer, *words[1:5]])
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] == "OBS":
            break
    if not rows or rows[0][0] != "SIZE":
        raise RecordError(f"{path} has no SIZE line")
    return rows


def git(*args, where=ROOT):
    result = subprocess.run(["git", *args], cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.rstrip("\n")


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def signoff_run(folder):
    """A finished `signoff run` folder as (folder, kind, verdict, finished, changed inputs)."""
    path = need(folder / "report.json")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError) as error:
        raise RecordError(f"{path} can't be read: {error}")
    return (folder, "signoff run", f"SIGNOFF {verdict}", stamp(path), inputs_changed(report))


def rows_of(config, seen=None):
    """Every [[spec]] row of a configuration, those of the files that it includes first."""
    seen = set() if seen is None else seen
    if config in seen:
        return []
    seen.add(config)
    data = tomllib.loads(need(config).read_text())
    includes = data.get("include", [])
    rows = []
    for name in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(ROOT / name, seen)
    for row in data.get("spec", []):
        rows.append([row["name"], row.get("about", ""), row["figure"], row.get("min", ""),
                     row.get("max", ""), row.get("unit", ""), "yes" if row.get("stretch") else "no"])
    return rows


def record(argv=None):
    """Copy what the datasheet needs from finished signoff runs into doc/records/."""
    parser = argparse.ArgumentParser(prog="datasheet.py record", description=record.__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a finished `signoff run`")
    parser.add_argument("extra", type=Path, nargs="*", help="folders of other runs: the macro's signoff run, or signoff sim runs")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "binmod.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    args = parser.parse_args(argv)

    # the signoff run
    runs = [signoff_run(args.run)]
    table_md = need(args.run / "spec" / "table.md")
    values = need(args.run / "spec" / "values.csv")

    # every folder is read before anything is written
    for folder in args.extra:
        need(folder / "spec" / "values.csv")
        if (folder / "report.json").is_file():
            runs.append(signoff_run(folder))
        else:
            runs.append((folder, "signoff sim", "no verdict", stamp(folder / "spec" / "values.csv"), []))
    labels = [folder.resolve().name for folder, *_ in runs]
    if len(set(labels)) != len(labels):
        raise RecordError(f"two run folders share a name: {labels}")
    figure_rows = []
    for (folder, *_), label in zip(runs, labels):
        found = figures(folder, label)
        if not found:
            raise RecordError(f"{folder} has no bench figures under spec/")
        figure_rows.extend(found)
    spec_rows = rows_of(args.config)

    # The commit is that of the checkout the signoff run was made in, which
    # can be a fresh clone beside this one.
    checkout = Path(git("rev-parse", "--show-toplevel", where=args.run.resolve()))
    commit = git("rev-parse", "--short=12", "HEAD", where=checkout)
    dirty = [line for line in git("status", "--porcelain", "--untracked-files=no", where=checkout).splitlines()
             if not line[3:].startswith("doc/")]

    # a fresh records folder, keeping the offset study's own files
    out = args.out
    out.mkdir(parents=True, exist_ok=True)
    for stale in ["model", "runs"]:
        shutil.rmtree(out / stale, ignore_errors=True)
    shutil.copyfile(table_md, out / "table.md")
    shutil.copyfile(values, out / "values.csv")

    taken = {}
    corners, absent = [], []
    for (folder, *_), label in zip(runs, labels):
        corners += model_records(folder, out, taken, absent)
        if folder is not args.run:
            destination = out / "runs" / label
            destination.mkdir(parents=True)
            shutil.copyfile(folder / "spec" / "values.csv", destination / "values.csv")
            if (folder / "spec" / "table.md").is_file():
                shutil.copyfile(folder / "spec" / "table.md", destination / "table.md")

    with (out / "figures.csv").open("w", newline="") as handle:
        handle.write(generated("the logs of every bench run"))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "where", "name", "value", "view", "run"])
        writer.writerows(figure_rows)

    with (out / "rows.csv").open("w", newline="") as handle:
        handle.write(generated(shown(args.config)))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "about", "figure", "min", "max", "unit", "stretch"])
        writer.writerows(spec_rows)

    # the macro's abstract as the run's checkout drew it
    lef = checkout / "build" / "binmod_macro.lef"
    if lef.is_file():
        with (out / "macro.csv").open("w", newline="") as handle:
            handle.write(generated(shown(lef)))
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["pin", "layer", "x0", "y0", "x1", "y1"])
            writer.writerows(lef_rows(lef))
    else:
        (out / "macro.csv").unlink(missing_ok=True)

    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [generated("the run folders below").rstrip("\n"),
             "# table.md and values.csv are the first run's, copied unchanged, and runs/ holds the others'",
             f"recorded = {now}",
             f"commit = {commit}" + (" with uncommitted changes" if dirty else ""),
             f"model_corners = {' '.join(sorted(corners)) or 'none'}"]
    for (folder, kind, verdict_text, finished, changed), label in zip(runs, labels):
        lines.append(f"run = {label} | {shown(folder)} | {kind} | {verdict_text} | {finished}")
        if changed:
            lines.append(f"changed_since = {label} | {' '.join(changed)}")
    for item in absent:
        lines.append(f"model_missing = {item}")
    if not lef.is_file():
        lines.append(f"macro_missing = {shown(lef)}")
    (out / "run.txt").write_text("\n".join(lines) + "\n")

    print(f"recorded {len(runs)} runs, {len(figure_rows)} figures, model corners: {' '.join(corners) or 'none'}")
    return 0



# formatting

def fmt(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(figure)


def small_figure(width=6.0, height=3.2):
    figure, axes = plt.subplots(figsize=(width, height))
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


# sections

def describe():
    return """Binmod is a second-order continuous-time sigma-delta modulator for the
housekeeping ADC of a processor die, on IHP SG13G2. Its loop filter is two
passive RC poles with no amplifier, its quantizer is a dynamic comparator of
two cross-coupled OR-AND-Invert gates with a NAND set-reset latch, and inverter
DACs on a 1.0 V reference close the loop. It turns a differential input of
±1.0 V full scale into a bitstream at 2 MHz, and the sinc3 decimator
binmod_sinc3 turns that bitstream into 26-bit codes at 5 kHz."""


def pins():
    modulator = [
        ("VINP, VINN", "analog in", "differential input, 0.6 V common mode, 1 kΩ source a side"),
        ("CLK", "in", "2 MHz modulator clock, 0 to VDD"),
        ("BS", "out", "bitstream, changes on the falling edge of CLK"),
        ("VDD", "supply", "1.08 to 1.32 V"),
        ("VREF", "supply", "1.0 V DAC reference from outside the IP"),
        ("VSS", "ground", "ground of VDD and VREF"),
    ]
    decimator = [
        ("clk", "in", "the modulator clock, BS sampled on its rising edge"),
        ("rst_n", "in", "synchronous reset, active low"),
        ("bs", "in", "bitstream from BS"),
        ("code[25:0]", "out", "bitstream weighted by the sinc3 kernel, 0 to 64,000,000"),
        ("valid", "out", "high for one clock with each new code"),
    ]
    macro_pins = [
        ("VIN0P, VIN0N to VIN3P, VIN3N", "analog in", "four differential channels, 0.6 V common mode, 1 kΩ source a side"),
        ("SEL0, SEL1", "in", "channel select, 0 to VDD, channel 2·SEL1 + SEL0 is converted"),
        ("CHOP", "in", "0 joins VINkP to the filter's INP, 1 crosses the channel's pins"),
        ("CLK, BS, VDD, VREF, VSS", "", "as binmod"),
    ]
    return "\n\n".join([
        "The modulator is the SPICE subcircuit binmod (spice/binmod.spice).",
        table(["Pin", "Direction", "Function"], modulator),
        "The drawn macro is binmod_macro (spice/binmod_macro.spice): binmod behind binmod_inmux, "
        "a matrix of 16 transmission gates that joins one of four channels to VINP and VINN, "
        "straight or crossed. With CHOP = 1 the bitstream converts the channel's negative, so it "
        "is inverted before decimation. SEL0, SEL1 and CHOP change between conversions, and the decoder breaks "
        "the old channel before it makes the new one.",
        table(["Pin", "Direction", "Function"], macro_pins),
        "The decimator is the SystemVerilog module binmod_sinc3 (rtl/binmod_sinc3.sv). "
        "Its ones-density is code / 64,000,000. After reset, valid stays low until the whole "
        "kernel holds bits taken after reset.",
        table(["Port", "Direction", "Function"], decimator),
    ])


def conditions():
    rows = [
        ("Supply VDD", "1.08 to 1.32 V, 1.2 V typical"),
        ("Temperature", "-40 to 125 °C"),
        ("Reference VREF", "1.0 V"),
        ("Input common mode", "0.6 V through 1 kΩ a side"),
        ("Full scale", "±1.0 V differential"),
        ("Clock", "2 MHz"),
        ("Signal band", "2.5 kHz"),
        ("Decimation", "sinc3 by 400, codes at 5 kHz"),
        ("Ideal transfer", "ones-density 0.5 + Vin / 2 V"),
    ]
    return table(["Condition", "Value"], rows)


def figure_conditions(records):
    corners = [
        ("tt_1v20_27", "typical", "1.20", "27", "typical"),
        ("ss_1v08_125", "slow", "1.08", "125", "worst case"),
        ("ss_1v08_m40", "slow", "1.08", "-40", "worst case"),
        ("ff_1v32_m40", "fast", "1.32", "-40", "best case"),
    ]
    text = [
        "Every figure is taken at one of four corners, with VREF at 1.0 V. The density-shift row "
        "moves VDD from 1.08 to 1.32 V at -40 and 125 °C within each corner.",
        table(["Corner", "MOS", "VDD (V)", "Temperature (°C)", "Resistors and capacitors"], corners),
        "Each figure names its view. A model figure comes from the real-number model, fitted at "
        "its corner from the comparator and loop-filter benches. An extracted-leaves figure "
        "simulates each of the four drawn leaves from its extracted layout (capacitance only), "
        "joined by the hand-written netlist, and a figure that names some leaves simulates "
        "those that its bench uses. An extracted-macro figure simulates the whole drawn macro "
        "from its extraction, the wires between the leaves included. A schematic figure "
        "simulates every block from its schematic. "
        "Comparator and resistor noise are .noise estimates, because ngspice has no periodic "
        "noise analysis.",
    ]
    if not records.runs:
        text.append("The runs are " + missing("doc/records/run.txt is missing") + ".")
        return "\n\n".join(text)
    rows = [(run["label"], run["kind"], run["verdict"], run["finished"]) for run in records.runs]
    text.append(f"The records were taken at commit {records.info.get('commit', ['unknown'])[0]} "
                f"on {records.info.get('recorded', ['an unknown date'])[0]}, from these runs:")
    text.append(table(["Run", "Command", "Verdict", "Finished"], rows))
    for changed in records.info.get("changed_since", []):
        label, _, files = changed.partition(" | ")
        text.append(f"Note that {files} changed after run {label}, which used the earlier version.")
    return "\n\n".join(text)


def row_view(records, figure):
    bench, _, name = figure.partition(".")
    for row in records.figures or []:
        if row["bench"] == bench and row["name"] == name:
            return row["view"]
    return "model" if bench == "model" else "not recorded"


def status_word(text):
    return re.sub(r" on the (schematic|model|layout)", "", text).replace(" (stretch)", "")


def results(records):
    if records.rows is None:
        return missing("doc/records/rows.csv is missing")
    if not records.values:
        return missing("doc/records/values.csv is missing")
    lines = []
    for row in records.rows:
        limit_value = row["max"] or row["min"]
        limit = f"{'≤' if row['max'] else '≥'} {fmt(number(limit_value, 'rows.csv'), 4)}"
        key_limit = f"{'at most' if row['max'] else 'at least'} {number(limit_value, 'rows.csv'):g}"
        found = []
        for label in records.order:
            if label in records.values:
                values, _ = records.values[label]
                found += [(number(item["value"], f"values.csv {row['row']}"), item["where"], label)
                          for item in values if item["row"] == row["row"]]
        name = row["about"] + (" (stretch)" if row["stretch"] == "yes" else "")
        unit = row["unit"]
        if not found:
            lines.append((name, f"{limit} {unit}".strip(), missing("no recorded run measured it"), "", "", "", ""))
            continue
        rank = {label: index for index, label in enumerate(records.order)}
        sign = 1 if row["max"] else -1
        worst = max(found, key=lambda item: (sign * item[0], -rank[item[2]]))
        status = records.values[worst[2]][1].get((row["about"], key_limit))
        lines.append((name, f"{limit} {unit}".strip(), fmt(worst[0], 4), worst[1], row_view(records, row["figure"]),
                      status_word(status) if status else "not recorded", worst[2]))
    return table(["Row", "Limit", "Worst", "Where", "View", "Status", "Run"], lines)


def sndr_curves(records, out):
    header = ["amplitude_dbfs", "sndr_db"]
    curves = {corner: records.model(corner, "sndr.csv", header) for corner in CORNERS}
    have = {corner: rows for corner, rows in curves.items() if rows}
    lacking = [corner for corner in CORNERS if corner not in have]
    if not have:
        return missing("no model run recorded sndr.csv")
    figure, axes = small_figure()
    rows = []
    for corner, data in have.items():
        points = [(number(item["amplitude_dbfs"], "sndr.csv"), number(item["sndr_db"], "sndr.csv")) for item in data]
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=corner)
        peak = max(points, key=lambda p: p[1])
        rows.append((corner, fmt(peak[1], 4), f"{peak[0]:g}", records_run(records, "model", corner)))
    axes.axhline(66, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 2.5 kHz (dB)")
    axes.legend(fontsize=7)
    save(figure, out / "sndr.png")
    text = ["SNDR against the amplitude of a 579.8 Hz tone, on the model at each corner. The dashed "
            "line is the specification's 66 dB.",
            "![SNDR against amplitude, model](datasheet/sndr.png)",
            table(["Corner", "Peak SNDR (dB)", "At (dBFS)", "Run"], rows)]
    if lacking:
        text.append(f"SNDR at {', '.join(lacking)} is {missing('no model run at that corner')}.")
    return "\n\n".join(text)


def records_run(records, bench, corner):
    for row in records.figures or []:
        if row["bench"] == bench and row["where"] == corner:
            return row["run"]
    return "not recorded"


def spectrum(records, out):
    header = ["frequency_hz", "level_dbfs"]
    for corner in CORNERS:
        data = records.model(corner, "peak_spectrum.csv", header)
        if data:
            break
    else:
        reasons = [item for item in records.info.get("model_missing", []) if "peak_spectrum" in item]
        reason = "the model runs left no peak_spectrum.csv" if reasons else "no model run recorded it"
        return "The spectrum at the peak is " + missing(reason) + "."
    points = [(number(item["frequency_hz"], "peak_spectrum.csv"), number(item["level_dbfs"], "peak_spectrum.csv"))
              for item in data]
    figure, axes = small_figure()
    axes.semilogx([p[0] for p in points if p[0] > 0], [p[1] for p in points if p[0] > 0], linewidth=0.6)
    axes.axvline(2500, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    save(figure, out / "spectrum.png")
    return (f"The bitstream's spectrum at the peak SNDR, on the model at {corner} (run "
            f"{records_run(records, 'model', corner)}). The dashed line is the band edge.\n\n"
            "![Spectrum at the peak, model](datasheet/spectrum.png)")


def transfer(records, out):
    header = ["vin_v", "density", "error_pct_fs"]
    figure, axes = small_figure()
    plotted, notes, points_rows = [], [], []
    for corner in CORNERS:
        data = records.model(corner, "dc_sweep.csv", header)
        if not data:
            notes.append(f"the model's DC sweep at {corner} is {missing('no model run at that corner')}")
            continue
        line = axes.plot([number(item["vin_v"], "dc_sweep.csv") for item in data],
                         [number(item["error_pct_fs"], "dc_sweep.csv") for item in data], label=f"model {corner}")
        points = []
        for name, vin in DENSITY_INPUTS.items():
            hit = records.figure("density", name, corner)
            if hit:
                error = (hit["number"] - (0.5 + vin / (2 * FULL_SCALE_V))) * 100
                points.append((vin, error))
                points_rows.append((corner, f"{vin * 1000:+.0f}", f"{hit['number']:.5f}", f"{error:+.3f}",
                                    hit["view"], hit["run"]))
        if points:
            axes.plot([p[0] for p in points], [p[1] for p in points], linestyle="none", marker="o",
                      color=line[0].get_color(), label=f"transistors {corner}")
        else:
            notes.append(f"the transistor points at {corner} are {missing('no density run at that corner')}")
        plotted.append(corner)
    if not plotted:
        plt.close(figure)
        return "The DC transfer is " + missing("no model run recorded dc_sweep.csv") + "."
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Ones-density error (% FS)")
    axes.legend(fontsize=6, ncol=2)
    save(figure, out / "transfer.png")
    text = ["The ones-density error against 0.5 + Vin / 2 V over DC inputs from -0.8 to +0.8 V, "
            "on the model (lines), with the whole modulator on transistors at -400, 0 and +400 mV "
            "(points). The model's runs are named in the SNDR table above.",
            "![DC transfer error, model and transistors](datasheet/transfer.png)"]
    if points_rows:
        text.append(table(["Corner", "Vin (mV)", "Ones-density", "Error (% FS)", "View", "Run"], points_rows))
    if notes:
        text.append("Note that " + ", and ".join(notes) + ".")
    return "\n\n".join(text)


def comparator(records, out):
    rows, delays, noises = [], [], []
    for corner in CORNERS:
        delay = records.figure("comp_delay", "delay_ns", corner) or records.figure("model/comp_delay", "delay_ns", corner)
        noise = records.figure("model/comp_noise", "noise_uv", corner) or records.figure("comp_noise", "noise_uv", corner)
        delays.append(delay["number"] if delay else None)
        noises.append(noise["number"] if noise else None)
        rows.append((corner,
                     fmt(delay["number"]) if delay else missing("no comp_delay run"),
                     f"{delay['view']}, {delay['run']}" if delay else "",
                     fmt(noise["number"]) if noise else missing("no comp_noise run"),
                     f"{noise['view']}, {noise['run']}" if noise else ""))
    text = ["The comparator's delay from the clock's rising edge to the latch output, at ±5 mV "
            "overdrive after a 50 mV decision the other way, worst polarity, and its input-referred "
            "noise a decision. The noise is a .noise estimate that includes the loop filter's "
            "source resistance.",
            table(["Corner", "Delay (ns)", "View, run", "Noise (µV rms)", "View, run"], rows)]
    if any(value is not None for value in delays + noises):
        figure, (left, right) = plt.subplots(1, 2, figsize=(6.0, 2.6))
        for axes, values, label, limit in ((left, delays, "Delay (ns)", 5.0), (right, noises, "Noise (µV rms)", 200.0)):
            shown = [(corner, value) for corner, value in zip(CORNERS, values) if value is not None]
            axes.bar([corner for corner, _ in shown], [value for _, value in shown], color="tab:blue")
            axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
            axes.set_ylabel(label)
            axes.tick_params(axis="x", labelsize=6, rotation=20)
        save(figure, out / "comparator.png")
        text.append("The dashed lines are the specification's 5 ns delay limit and the 200 µV noise budget.")
        text.append("![Comparator delay and noise by corner](datasheet/comparator.png)")
    return "\n\n".join(text)


PULSE_FIGURES = [
    ("decision_ns", "Decision at 5 mV, CKE rise to the final level (ns)"),
    ("done_to_cke_ps", "DONE rise to CKE fall (ps)"),
    ("cke_pulse_ns", "CKE pulse (ns)"),
    ("timeout_pulse_ns", "Delay line's own pulse, the time-out (ns)"),
    ("timeout_ratio", "Time-out over the decision"),
    ("dip_margin_mv", "Lowest OAI output in the common-mode fall over the first buffer's threshold (mV)"),
]


def pulse(records):
    header, rows, views = ["Figure"] + CORNERS, [], set()
    for name, label in PULSE_FIGURES:
        cells = [label]
        for corner in CORNERS:
            hit = records.figure("comp_pulse", name, corner)
            cells.append(fmt(hit["number"]) if hit else missing("no comp_pulse run"))
            if hit:
                views.add(f"{hit['view']}, {hit['run']}")
        rows.append(cells)
    return "\n\n".join([
        "The comparator evaluates only from the clock's rise until its latch holds the decision. "
        "DONE ends the pulse, and the delay line is the time-out for a decision that does not end.",
        table(header, rows),
        "From " + ("; ".join(sorted(views)) if views else missing("no comp_pulse run")) + ".",
    ])


def merit(records):
    """Schreier's figure of merit at typical: peak SNDR plus 10 log10 of the band over the power."""
    sndr = records.figure("model", "sndr_peak_db", "tt_1v20_27")
    power_uw = records.figure("power", "power_uw", "tt_1v20_27")
    if not sndr or not power_uw:
        return missing("no model run or power run of the macro at tt_1v20_27")
    band = 2500.0
    value = sndr["number"] + 10 * math.log10(band / (power_uw["number"] * 1e-6))
    return "\n\n".join([
        "Schreier's figure of merit, peak SNDR + 10·log10(bandwidth / power), at tt_1v20_27.",
        table(["Term", "Value", "View, run"], [
            ("Peak SNDR, mean of four noise seeds (dB)", fmt(sndr["number"], 4), f"{sndr['view']}, {sndr['run']}"),
            ("Bandwidth (Hz)", f"{band:.0f}", "specification"),
            ("Power from VDD and VREF (µW)", fmt(power_uw["number"], 4), f"{power_uw['view']}, {power_uw['run']}"),
            ("Figure of merit (dB)", fmt(value, 4), "computed from the two runs above"),
        ]),
    ])


def offset(records, out):
    if records.share is None:
        return "The offset spread and its shares are " + missing("doc/records/offset_share.csv is missing") + "."
    rows, groups = [], []
    for item in records.share:
        rows.append((item["group"].replace("_", " "), item["devices"], item["seeds"],
                     item["sigma_mv"], item["share_pct"], item["view"]))
        if item["group"] not in ("all_devices", "sum_of_groups", "no_device"):
            groups.append((item["devices"], number(item["share_pct"], "offset_share.csv")))
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    reference = [number(item["offset_mv"], "offset_share_samples.csv") for item in records.samples or []
                 if item["group"] == "all_devices"]
    if reference:
        step = OFFSET_STEP_MV
        edges = [min(reference) - step / 2 + step * k for k in range(int((max(reference) - min(reference)) / step) + 2)]
        left.hist(reference, bins=edges, color="tab:blue")
        left.set_xlabel("Offset, every device (mV)")
        left.set_ylabel("Seeds")
    right.barh([name for name, _ in groups], [share for _, share in groups], color="tab:orange")
    right.set_xlabel("Share of the variance (%)")
    right.tick_params(axis="y", labelsize=6)
    save(figure, out / "offset.png")
    seeds = next((item["seeds"] for item in records.share if item["group"] == "all_devices"), "")
    return "\n\n".join([
        "The comparator's offset on the schematic at tt_1v20_27, from comp_offset with the kit's "
        "mismatch models. The group rows switch mismatch on in one device group at a time "
        "(mm_ok=0 on every other device) and give each group's sigma and its share of the "
        f"variance with every device on (seeds {seeds}). The sum row adds the groups' variances, "
        "so it shows how far the groups add up to the whole. The run is `make offset-share`.",
        f"Note that comp_offset resolves the offset in steps of {OFFSET_STEP_MV} mV (the mean of two "
        "crossings of a ramp that moves 0.5 mV a decision), so a group whose sigma is well below "
        "that step reads as zero or as one step. A sigma from ten seeds is itself uncertain by "
        "about a quarter, which is why the groups need not add up to exactly 100 %.",
        table(["Group", "Devices", "Seeds", "Sigma (mV)", "Share (%)", "View"], rows),
        "![Offset spread and each group's share](datasheet/offset.png)",
    ])


def power(records):
    rows = []
    for corner in CORNERS:
        total = records.figure("density", "power_uw", corner)
        if not total:
            rows.append((corner, missing("no density run at that corner printed power_uw"), "", "", ""))
            continue

        # the split comes from the same run as the total
        cells = [fmt(total["number"])]
        for name in ("power_vdd_uw", "power_vref_uw"):
            hit = records.figure("density", name, corner)
            cells.append(fmt(hit["number"]) if hit and hit["run"] == total["run"]
                         else missing(f"run {total['run']} printed no {name}"))
        rows.append((corner, *cells, f"{total['view']}, {total['run']}"))
    return "\n\n".join([
        "Power from VDD and VREF, averaged over the 256 clock cycles after the first 64, at the "
        "density bench's input that draws the most of -400, 0 and +400 mV. The split by supply "
        "comes from that same run.",
        table(["Corner", "VDD and VREF (µW)", "VDD (µW)", "VREF (µW)", "View, run"], rows),
    ])


def edge(x0, y0, x1, y1, width, height):
    if x0 <= 0:
        return "west"
    if x1 >= width:
        return "east"
    if y0 <= 0:
        return "south"
    if y1 >= height:
        return "north"
    return "inside"


def macro(records):
    """The drawn macro: its size and pins from the LEF, its power and density error from the power run."""
    if records.macro is None:
        return "The macro's size and pins are " + missing("doc/records/macro.csv is missing") + "."
    size = records.macro[0]
    width, height = number(size["x1"], "macro.csv SIZE"), number(size["y1"], "macro.csv SIZE")
    rows = []
    for item in records.macro[1:]:
        x0, y0, x1, y1 = (number(item[key], f"macro.csv {item['pin']}") for key in ("x0", "y0", "x1", "y1"))
        rows.append((item["pin"], edge(x0, y0, x1, y1, width, height), item["layer"],
                     f"{x0:.2f}, {y0:.2f}", f"{x1 - x0:.2f} x {y1 - y0:.2f}"))
    figures = []
    for name, label in (("power_uw", "Power from VDD and VREF, channel 0 at +100 mV (µW)"),
                        ("error_in_pct", "Ones-density error, channel 0 at +100 mV (% FS)")):
        hit = records.figure("power", name, "tt_1v20_27")
        figures.append((label, fmt(hit["number"], 4) if hit else missing("no power run of the macro"),
                        f"{hit['view']}, {hit['run']}" if hit else ""))
    return "\n\n".join([
        f"The macro is {width:.1f} by {height:.1f} µm, {width * height * 1e-6:.4f} mm². "
        "layout/binmod_macro.tcl places the five drawn leaves under the loop filter and wires them, and "
        "Magic writes the LEF abstract (build/binmod_macro.lef), whose pins are these rectangles on the edge. "
        "Places are the lower-left corners in µm from the macro's lower-left corner.",
        table(["Pin", "Edge", "Layer", "Place (µm)", "Size (µm)"], rows),
        "At tt_1v20_27 the macro's own configuration runs one transient with channel 0 at +100 mV "
        "on its merged-finger extraction, wires between the leaves included. The input sits off the "
        "0 V idle tone, where a noiseless loop reads exactly 0.5 whatever the wiring adds.",
        table(["Figure", "Value", "View, run"], figures),
        "![binmod macro layout](binmod_layout.png)",
    ])


def layout():
    return ("binmod_core as drawn by layout/binmod_core.tcl, 140.9 by 21.8 µm. The input pairs are "
            "common-centroid with dummies.\n\n![binmod_core layout](binmod_core_layout.png)")


def build(records_folder, document, figures):
    records = Records(records_folder)
    figures.mkdir(parents=True, exist_ok=True)
    for stale in figures.glob("*.png"):
        stale.unlink()
    sections = [
        "# Binmod datasheet",
        "This file is generated by `make datasheet` (scripts/datasheet.py) from doc/records/.",
        describe(),
        "## Pins\n\n" + pins(),
        "## Operating conditions\n\n" + conditions(),
        "## Conditions of the figures\n\n" + figure_conditions(records),
        "## Results\n\nEvery row of the specification with its worst recorded value.\n\n" + results(records),
        "## SNDR\n\n" + sndr_curves(records, figures),
        "## Spectrum\n\n" + spectrum(records, figures),
        "## DC transfer\n\n" + transfer(records, figures),
        "## Comparator delay and noise\n\n" + comparator(records, figures),
        "## Comparator offset\n\n" + offset(records, figures),
        "## Evaluate pulse\n\n" + pulse(records),
        "## Power\n\n" + power(records),
        "## Figure of merit\n\n" + merit(records),
        "## Macro\n\n" + macro(records),
        "## Layout\n\n" + layout(),
    ]
    document.write_text("\n\n".join(sections) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["record"]:
        try:
            return record(argv[1:])
        except RecordError as error:
            print(f"datasheet record: {error}", file=sys.stderr)
            return 1
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        build(args.records, args.out, args.out.parent / "datasheet")
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
