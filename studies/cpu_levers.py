#!/usr/bin/env python3
"""The reduced filter against the full extraction, and the stall stress of the modulator deck.

python3 studies/cpu_levers.py values                      each role's R and each node's C, full and reduced filter
python3 studies/cpu_levers.py transient --filter full      the density deck at +400 mV, balanced start
python3 studies/cpu_levers.py stress                      12 short density runs at the corner: 4 inputs, 3 step limits

Both run under signoff as command benches (studies/binmod_cpu.toml).
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

sys.path.insert(0, str(ROOT))
from binmod_meas import MeasureError, raw  # noqa: E402
from binmod_meas import density as transistor_density  # noqa: E402

ROLES = ("rin", "rfb", "rsh", "r2", "rz", "c1", "c2", "cp1", "cp2")

# the stress that chose trtol 3, on today's deck
STRESS_INPUTS = (-0.4, 0.003, 0.4, 0.8)
STRESS_STEPS_NS = (4.5, 5.0, 6.0)
STRESS_END_US = 40

# the reduced filter's density check: one transient, balanced start
TRANSIENT_INPUT = 0.4


def with_filter(folder, source, tag):
    """The corner's cells with binmod_lf taken from another netlist."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    pattern = r"^\.subckt\s+binmod_lf\s.*?^\.ends\b.*?$"
    ours = re.search(pattern, text, re.M | re.S | re.I)
    theirs = re.search(pattern, Path(source).read_text(), re.M | re.S | re.I)
    if not ours or not theirs:
        raise BenchError(f"no subcircuit binmod_lf in {netlist if not ours else source}")
    path = folder / f"cells_{tag}.spice"
    path.write_text(text[:ours.start()] + theirs.group(0) + text[ours.end():])
    return path


def values(folder):
    variants = {
        "reduced": Path(os.environ["SIGNOFF_NETLIST"]),
        "folded": with_filter(folder, ROOT / "build" / "binmod_lf.pex.spice", "folded"),
        "magic": with_filter(folder, model_bench.FULL_FILTER, "magic"),
    }
    read = {}
    for tag, netlist in variants.items():
        work = folder / tag
        work.mkdir(exist_ok=True)
        read[tag] = model_bench.passive_values(work, netlist)
    for role in ROLES:
        for tag in variants:
            print(f"{role}_{tag} = {read[tag][role]:.9g}")
        for full in ("folded", "magic"):
            change = (read["reduced"][role] / read[full][role] - 1.0) * 100
            print(f"{role}_reduced_vs_{full}_pct = {change:.4g}")


def transient(folder, filter_name):
    """One density transient at +400 mV from a balanced start, with the full, the reduced or a given filter."""
    if filter_name == "full":
        netlist = with_filter(folder, ROOT / "build" / "binmod_lf.pex.spice", "full")
    elif filter_name != "reduced":
        netlist = with_filter(folder, Path(filter_name), "given")
    else:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        _, body = model_bench.subcircuit(netlist, "binmod_lf")
        if not any("rzspec=" in line for line in body):
            raise BenchError(f"binmod_lf in {netlist} is not the reduced filter")
    needed = ["c1_start_mv", "c2_start_mv", "power_uw", "power_vdd_uw", "power_vref_uw"]
    deck = folder / "density_option.sp"
    deck.write_text(with_option_report((ROOT / "benches" / "density.sp").read_text(), "tran 20n 160.5u 0 5n"))
    figures, _ = model_bench.run_deck("density_p400", deck, folder, needed,
                                      {"vin": TRANSIENT_INPUT, "power_on": 0}, netlist=netlist)
    raw_file = folder / "density_p400" / "density.raw"
    level = transistor_density.measure(raw_file)
    points = len(raw.read(raw_file)["time"])
    log = (folder / "density_p400" / "run.log").read_text()
    cpu = float((folder / "density_p400" / "ngspice_cpu.txt").read_text().split()[1])
    print(f"d_p400 = {level:.6g}")
    print(f"error_p400_pct = {abs(level - transistor_density.ideal(TRANSIENT_INPUT)) * 100:.6g}")
    for name in needed:
        print(f"{name} = {figures[name]:.6g}")
    print(f"time_points = {points}")
    print(f"method: {integration_method(log)}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


def with_option_report(text, after):
    """The deck with ngspice's option report after its transient, which names the integration method."""
    if after not in text:
        raise BenchError(f"no {after!r} in the deck to put the option report after")
    return text.replace(after, after + "\noption", 1)


def integration_method(log):
    found = re.findall(r"^Integration Method = (\w+)", log, re.M)
    return found[-1] if found else "unknown"


def stress_deck(folder, step_ns, method):
    """benches/density.sp cut to STRESS_END_US, with the step limit given and the deck's method or another."""
    text = (ROOT / "benches" / "density.sp").read_text()
    swaps = {
        "tran 20n 160.5u 0 5n": f"tran 20n {STRESS_END_US}u 0 {step_ns:g}n",
        "if tend < 160.4e-6": f"if tend < {STRESS_END_US - 0.1:g}e-6",
        "from=32.1u to=160.1u": f"from=10.1u to={STRESS_END_US - 0.1:g}u",
    }
    for old, new in swaps.items():
        if old not in text:
            raise BenchError(f"benches/density.sp has no {old!r} to cut the stress run from")
        text = text.replace(old, new)
    text = with_option_report(text, f"tran 20n {STRESS_END_US}u 0 {step_ns:g}n")
    lines = text.splitlines()
    if method != "deck":
        lines = [lines[0], *[line for line in lines[1:] if not line.lower().startswith(".options method")]]
        if method:
            lines.insert(1, f".options method={method}")
    path = folder / f"stress_{step_ns:g}ns.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def stress(folder, method):
    stopped, runs, cpu, methods = [], 0, 0.0, {}
    for step_ns in STRESS_STEPS_NS:
        deck = stress_deck(folder, step_ns, method)
        for vin in STRESS_INPUTS:
            tag = f"{'m' if vin < 0 else 'p'}{abs(vin) * 1e3:g}mv_{step_ns:g}ns".replace(".", "p")
            runs += 1
            try:
                model_bench.run_deck(tag, deck, folder, ["c1_start_mv", "power_uw"], {"vin": vin, "power_on": 0})
            except BenchError:
                log = (folder / tag / "run.log").read_text()
                if "ended early" not in log and "too small" not in log:
                    raise
                stopped.append(tag)
            log = (folder / tag / "run.log").read_text()
            used = integration_method(log)
            methods[used] = methods.get(used, 0) + 1
            points = re.findall(r"^No\. of Data Rows : (\d+)", log, re.M)
            record = folder / tag / "ngspice_cpu.txt"
            if record.is_file():
                seconds = float(record.read_text().split()[1])
                cpu += seconds
                print(f"cpu_{tag}_s = {seconds:.1f}")
            if points:
                print(f"points_{tag} = {points[-1]}")
    for tag in stopped:
        print(f"stopped: {tag}")
    for used, count in methods.items():
        print(f"method: {used} in {count} runs")
    print(f"runs = {runs}")
    print(f"stopped = {len(stopped)}")
    print(f"stress_cpu_s = {cpu:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["values", "transient", "stress"])
    parser.add_argument("--filter", default="reduced",
                        help="the transient's loop filter: full, reduced (signoff's) or a netlist of binmod_lf")
    parser.add_argument("--method", default="deck",
                        help="the stress deck's method: deck for benches/density.sp's own, empty for the header's")
    args = parser.parse_args()
    name = model_bench.unset_signoff_variable()
    if name:
        print(f"cpu_levers: {name} is not set; run it through signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if args.study == "values":
            values(folder)
        elif args.study == "transient":
            transient(folder, args.filter)
            model_bench.report_cpu()
        else:
            stress(folder, args.method)
            model_bench.report_cpu()
    except (BenchError, MeasureError, OSError) as error:
        print(f"cpu_levers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
