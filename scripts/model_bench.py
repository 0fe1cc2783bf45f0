#!/usr/bin/env python3
"""Binmod model and density benches: the real-number model fitted at a corner.

python3 scripts/model_bench.py model     SNDR against amplitude and the DC sweep
python3 scripts/model_bench.py density   transistor densities, power and start-up, and the model against them
python3 scripts/model_bench.py chop      the macro's straight and crossed phases at +20 mV, and the model's step there

Both run under signoff as command benches, which set SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST for the corner.
"""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from binmod_meas import MeasureError  # noqa: E402
from binmod_meas import density as transistor_density  # noqa: E402
from binmod_meas import spectrum  # noqa: E402
from binmod_meas.figures import figures as printed_figures  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "binmod_model_tb.sv", ROOT / "model" / "binmod_model.sv"]
TOP = "binmod_model_tb"

# amplitude sweep: 2^16 cycles after 4096, coherent tone at bin 19 (579.8 Hz)
SETTLE = 4096
POINTS = 65536
TONE_BIN = 19
AMPLITUDES_DBFS = [-60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2, -1, 0]

# DC sweep, 50 mV steps
DC_INPUTS = [round(-0.8 + 0.05 * k, 2) for k in range(33)]
DC_WINDOW = 16384

# Icarus and Verilator must give the same bits for the same seed. The
# amplitude sweep runs at every seed, the DC sweep at the first.
PORTABILITY_CYCLES = 2048
SEED = 1
SEEDS = [1, 2, 3, 4]

# density: the deck's three inputs, of which 0 V starts at power-on, and the
# most charge that a balanced start may leave on c1 or c2
DENSITY_INPUTS = transistor_density.RUNS
START_LIMIT_MV = 2.0

# chop_residual: one input, two phases, and the model 1 mV above it
CHOP_INPUT = transistor_density.CHOP_INPUT
CHOP_PHASES = transistor_density.CHOP_PHASES
CHOP_STEP = 0.001


class BenchError(Exception):
    pass


# ngspice decks at the corner

# CPU of the decks run so far, which record their own in their folders
DECK_CPU = [0.0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report_cpu():
    """CPU of the bench's children other than its ngspice decks: Verilator, Icarus and the model runs."""
    print(f"command_cpu_s = {children_cpu() - DECK_CPU[0]:.0f}")

def set_parameters(lines, parameters, deck):
    """The deck's own .param lines for the names given, set to the values given."""
    lines, unset = list(lines), set(parameters)
    for index, line in enumerate(lines):
        match = re.match(r"^\.param\s+(\w+)\s*=", line, re.I)
        if match and match.group(1) in parameters:
            name = match.group(1)
            lines[index] = f".param {name}={parameters[name]:.10g}"
            unset.discard(name)
    if unset:
        raise BenchError(f"{deck} has no .param line of its own for {', '.join(sorted(unset))}")
    return lines


def run_deck(name, deck, folder, needed, parameters=None, netlist=None):
    """One of the project's decks with signoff's header and cells, its 'name = value' lines."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if parameters:
        lines = set_parameters(lines, parameters, deck)
    text = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
            *lines[1:]]
    (work / "run.sp").write_text("\n".join(text) + "\n")
    started = time.monotonic()
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    DECK_CPU[0] += children_cpu() - before
    elapsed = time.monotonic() - started
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with exit {result.returncode} (see {work / 'run.log'})")
    figures = {name: float(value) for name, value in printed_figures(result.stdout)}
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)} (see {work / 'run.log'})")
    return figures, elapsed


def subcircuit(netlist, name):
    """Element lines of one .subckt, continuation lines joined, with its port list."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{netlist} has no subcircuit {name}")
    ports = match.group(1).split()
    body = [line for line in match.group(2).splitlines() if line.strip() and line.strip()[0] not in "*."]
    return ports, body


# Magic's netlist of the filter, which `make pex` reduces for the transients
FULL_FILTER = ROOT / "build" / "extracted" / "binmod_lf.spice"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
PORTS = ["INP", "INN", "DACP", "DACN", "OUTP", "OUTN", "VSS"]


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"binmod_lf: can't read the value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def filter_roles(ports, devices):
    """Model values of binmod_lf from its devices, each (name, nodes, conductance, capacitance).

    Series units of a role add up through inner nets that join nothing but
    capacitance, a resistor with both ends on one net is a dummy, and every
    capacitance other than c1 and c2 loads the x1 or z node it touches.
    """
    if [port.upper() for port in ports] != PORTS:
        raise BenchError(f"binmod_lf has ports {' '.join(ports)}, the model reads {' '.join(PORTS)}")
    # rshunt and the MIM model leave about 60 pS across a capacitor
    resistors = [(name, nodes, g, c) for name, nodes, g, c in devices if g > 1e-9 and nodes[0] != nodes[1]]
    capacitors = [(name, nodes, c) for name, nodes, g, c in devices if g <= 1e-9]

    # chains of units, from one net that is not inner to the next
    ends = {}
    for index, (_, nodes, _, _) in enumerate(resistors):
        for node in nodes:
            ends.setdefault(node, []).append(index)
    inner = {node for node, joined in ends.items() if node not in PORTS and len(joined) == 2}
    chains, used = [], set()
    for start, joined in ends.items():
        if start in inner:
            continue
        for index in joined:
            if index in used:
                continue
            names, resistance, capacitance, node, current = [], 0.0, 0.0, start, index
            passed = []
            while True:
                used.add(current)
                name, nodes, g, c = resistors[current]
                names.append(name)
                resistance += 1.0 / g
                capacitance += c
                node = nodes[1] if nodes[0] == node else nodes[0]
                if node not in inner:
                    break
                passed.append(node)
                current = next(k for k in ends[node] if k != current)
            chains.append({"nodes": {start, node}, "names": names, "r": resistance, "c": capacitance,
                           "inner": passed})
    loops = [resistors[k][0] for k in range(len(resistors)) if k not in used]
    if loops:
        raise BenchError(f"binmod_lf resistors in a loop of inner nets: {' '.join(loops)}")

    def side(port_in, port_dac, port_out):
        x1 = {node for chain in chains if port_in in chain["nodes"] for node in chain["nodes"] - {port_in}}
        if len(x1) != 1:
            raise BenchError(f"binmod_lf: {port_in} does not reach exactly one inner node")
        x1 = x1.pop()
        z = {node for chain in chains if port_out in chain["nodes"] and x1 not in chain["nodes"]
             and "VSS" not in chain["nodes"] for node in chain["nodes"] - {port_out}}
        if len(z) != 1:
            raise BenchError(f"binmod_lf: {port_out} does not reach exactly one node besides {x1} and VSS")
        return {"x1": x1, "in": port_in, "dac": port_dac, "out": port_out, "z": z.pop()}

    p = side("INP", "DACP", "OUTP")
    n = side("INN", "DACN", "OUTN")
    sums = {key: 0.0 for key in ("rin", "rfb", "rsh", "r2", "rz", "c1", "c2", "cp1", "cp2")}
    counts = {key: 0 for key in sums}

    # each inner net belongs to the x1 or z node of its chain
    load = {}
    for half in (p, n):
        load[half["x1"]] = "cp1"
        load[half["z"]] = "cp2"
    for chain in chains:
        for half in (p, n):
            roles = {
                "rin": {half["in"], half["x1"]}, "rfb": {half["dac"], half["x1"]},
                "rsh": {half["x1"], "VSS"}, "r2": {half["x1"], half["out"]}, "rz": {half["out"], half["z"]},
            }
            for role, join in roles.items():
                if chain["nodes"] == join:
                    sums[role] += 1.0 / chain["r"]
                    counts[role] += 1
                    chain["role"] = role
            # a resistor's own capacitance to the substrate loads its x1 or z end
            for node, role in ((half["x1"], "cp1"), (half["z"], "cp2")):
                if node in chain["nodes"]:
                    sums[role] += chain["c"]
                    for net in chain["inner"]:
                        load[net] = role
    stray = [name for chain in chains if "role" not in chain for name in chain["names"]]
    if stray:
        raise BenchError(f"binmod_lf devices the model has no place for: {' '.join(stray)}")

    for name, nodes, capacitance in capacitors:
        pair = set(nodes)
        if pair == {p["x1"], n["x1"]}:
            sums["c1"] += capacitance
            counts["c1"] += 1
        elif pair == {p["z"], n["z"]}:
            sums["c2"] += capacitance
            counts["c2"] += 1
        else:
            for node in pair:
                if node in load:
                    sums[load[node]] += capacitance
    for role in ("rin", "rfb", "rsh", "r2", "rz", "c1", "c2"):
        if not counts[role]:
            raise BenchError(f"binmod_lf has no {role}")

    # parallel chains add, and the two halves are averaged
    values = {}
    for role in ("rin", "rfb", "rsh", "r2", "rz"):
        values[role] = 2.0 / sums[role]
    for role in ("cp1", "cp2"):
        values[role] = sums[role] / 2.0
    values["c1"], values["c2"] = sums["c1"], sums["c2"]
    return values


def drawn_filter(folder):
    """The corner's cells with binmod_lf as Magic extracted it, where signoff gave the reduced filter.

    The modulator transients simulate the filter with each chain of strips
    reduced to two rppd devices (scripts/reduce_filter.py), which carry
    rzspec. The fit reads the full extraction, so that its capacitances and
    lf_noise are those of the filter that binmod_lf's own configuration
    signs off.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    _, body = subcircuit(netlist, "binmod_lf")
    if not any("rppd" in line.split() and "rzspec=" in line for line in body):
        return netlist
    if not FULL_FILTER.is_file():
        raise BenchError(f"the filter is reduced, and its full extraction {FULL_FILTER} is missing (make pex)")
    full = re.search(r"^\.subckt\s+binmod_lf\s.*?^\.ends\b.*?$", FULL_FILTER.read_text(), re.M | re.S | re.I)
    if not full:
        raise BenchError(f"{FULL_FILTER} has no subcircuit binmod_lf")
    text = netlist.read_text()
    ours = re.search(r"^\.subckt\s+binmod_lf\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    path = folder / "cells_full_filter.spice"
    path.write_text(text[:ours.start()] + full.group(0) + text[ours.end():])
    return path


def passive_values(folder, netlist=None):
    """Every resistor and capacitor of binmod_lf at the corner, by role."""
    ports, body = subcircuit(netlist or os.environ["SIGNOFF_NETLIST"], "binmod_lf")

    # A plain capacitor is read from its line. Every other device gets nodes
    # of its own: 10 mV across it about 0.30 V for its resistance, and 1 V of
    # AC at 1 kHz for its capacitance. Any third node (the substrate) goes to
    # ground.
    devices, fixture, plain = [], [], []
    for line in body:
        fields = line.split()
        if fields[0][0] in "cC" and len(fields) >= 4 and "=" not in fields[3]:
            plain.append((fields[0], [node.upper() for node in fields[1:3]], 0.0, spice_number(fields[3])))
            continue
        index = len(devices)
        model_at = max(i for i, field in enumerate(fields) if "=" not in field)
        nodes = fields[1:model_at]
        if len(nodes) < 2:
            raise BenchError(f"binmod_lf: can't read the nodes of {line!r}")
        devices.append((fields[0], [node.upper() for node in nodes[:2]]))
        grounded = " ".join("0" for _ in nodes[2:])
        fixture.append(f"{fields[0]}_fix a{index} b{index} {grounded} {' '.join(fields[model_at:])}")
        fixture.append(f"va{index} a{index} 0 dc 0.31 ac 1")
        fixture.append(f"vb{index} b{index} 0 dc 0.30")
    measures = []
    for index in range(len(devices)):
        # the mean of both ends' currents, because rshunt leaks from the
        # device's inner nodes, which reads a 600 kOhm device 0.004 % low from one end
        measures.append(f"let g{index} = (i(vb{index}) - i(va{index})) / 0.02")
        measures.append(f"print g{index}")
    ac_measures = []
    for index in range(len(devices)):
        ac_measures.append(f"let c{index} = -imag(i(va{index})) / (2 * pi * 1e3)")
        ac_measures.append(f"print c{index}")
    deck = ["* Binmod loop-filter devices one by one", *fixture,
            ".control", "op", *measures, "ac lin 1 1k 1k", *ac_measures, ".endc", ".end"]
    path = folder / "passives.sp"
    path.write_text("\n".join(deck) + "\n")
    names = [f"g{index}" for index in range(len(devices))] + [f"c{index}" for index in range(len(devices))]
    figures, _ = run_deck("passives", path, folder, names)
    simulated = [(name, nodes, figures[f"g{index}"], figures[f"c{index}"])
                 for index, (name, nodes) in enumerate(devices)]
    return filter_roles(ports, simulated + plain)


# the model's parameters from the corner's decks

def fit(folder, noise):
    """Model parameters at this corner, each with the deck and figure it comes from."""
    parameters, sources = {}, {}
    filter_netlist = drawn_filter(folder)
    lf = passive_values(folder, filter_netlist)
    for role, key in (("rin", "RIN"), ("rfb", "RFB"), ("rsh", "RSH"), ("r2", "R2"), ("rz", "RZ"),
                      ("c1", "C1"), ("c2", "C2"), ("cp1", "CP1"), ("cp2", "CP2")):
        parameters[key] = lf[role]
        sources[key] = f"binmod_lf device {role}, simulated alone"

    figures, _ = run_deck("dac_ron", ROOT / "benches" / "dac_ron.sp", folder,
                          ["ron_n_dacp", "ron_p_dacp", "ron_n_dacn", "ron_p_dacn"])
    parameters["RON"] = np.mean([figures[key] for key in ("ron_n_dacp", "ron_p_dacp", "ron_n_dacn", "ron_p_dacn")])
    sources["RON"] = "dac_ron, mean of ron_n_dacp, ron_p_dacp, ron_n_dacn, ron_p_dacn"

    figures, _ = run_deck("loop_timing", ROOT / "benches" / "loop_timing.sp", folder,
                          ["clk_to_dac_one_ns", "clk_to_dac_zero_ns"])
    parameters["DAC_DELAY_ONE"] = figures["clk_to_dac_one_ns"] * 1e-9
    parameters["DAC_DELAY_ZERO"] = figures["clk_to_dac_zero_ns"] * 1e-9
    sources["DAC_DELAY_ONE"] = "loop_timing clk_to_dac_one_ns"
    sources["DAC_DELAY_ZERO"] = "loop_timing clk_to_dac_zero_ns"

    figures, _ = run_deck("comp_offset", ROOT / "benches" / "comp_offset.sp", folder, ["offset_mv"])
    if abs(figures["offset_mv"]) >= 300:
        raise BenchError(f"comp_offset found no threshold on its ramp ({figures['offset_mv']:g} mV is its bound)")
    parameters["OFFSET"] = figures["offset_mv"] * 1e-3
    sources["OFFSET"] = "comp_offset offset_mv, no mismatch"

    figures, _ = run_deck("comp_delay", ROOT / "benches" / "comp_delay.sp", folder, ["delay_ns"])
    parameters["DELAY"] = figures["delay_ns"] * 1e-9
    sources["DELAY"] = "comp_delay delay_ns"

    parameters["VREF"] = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    sources["VREF"] = "the corner's vref"

    if noise:
        figures, _ = run_deck("comp_noise", ROOT / "benches" / "comp_noise.sp", folder, ["noise_uv"])
        parameters["NOISE"] = figures["noise_uv"] * 1e-6
        sources["NOISE"] = "comp_noise noise_uv, a .noise estimate with the source resistance"
        figures, _ = run_deck("lf_noise", ROOT / "benches" / "lf_noise.sp", folder, ["noise_nv"],
                              netlist=filter_netlist)
        parameters["INPUT_NOISE_DENSITY"] = figures["noise_nv"] * 1e-9 / np.sqrt(spectrum.BAND - 1.0)
        sources["INPUT_NOISE_DENSITY"] = "lf_noise noise_nv over 1 Hz to 2.5 kHz, a .noise estimate, as white noise"
    else:
        parameters["NOISE"] = 0.0
        parameters["INPUT_NOISE_DENSITY"] = 0.0
        sources["NOISE"] = sources["INPUT_NOISE_DENSITY"] = "none, the transistor runs are noiseless"
    return parameters, sources


def report(parameters, sources, lines):
    units = {"RIN": "Ohm", "RFB": "Ohm", "RSH": "Ohm", "R2": "Ohm", "RZ": "Ohm", "RON": "Ohm",
             "C1": "F", "C2": "F", "CP1": "F", "CP2": "F", "VREF": "V", "OFFSET": "V", "NOISE": "V rms",
             "DAC_DELAY_ONE": "s", "DAC_DELAY_ZERO": "s", "DELAY": "s", "INPUT_NOISE_DENSITY": "V/sqrt(Hz)"}
    lines.append(f"model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}:")
    for key, value in parameters.items():
        lines.append(f"  {key:20s} {value:12.5g} {units[key]:11s} from {sources[key]}")
    print("\n".join(lines))


# the model under Verilator and Icarus

def build(parameters, folder, seed=SEED, icarus=True):
    """The model at one seed under Verilator, and under Icarus when asked for."""
    overrides = {key: f"{value:.10g}" for key, value in parameters.items()}
    overrides["SEED"] = str(seed)
    verilator = folder / f"verilator_seed{seed}"
    command = ["verilator", "--binary", "--timing", "-O3", "-Wall", "-Wno-BLKSEQ", "-Wno-PROCASSINIT",
               "--top-module", TOP, "-Mdir", str(verilator), "-o", "model",
               *[f"-G{key}={value}" for key, value in overrides.items()], *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"verilator_seed{seed}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Verilator failed (see {folder / f'verilator_seed{seed}.log'})")
    if not icarus:
        return [str(verilator / "model")], None

    vvp = folder / "icarus.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", TOP,
               *[f"-P{TOP}.{key}={value}" for key, value in overrides.items()], *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Icarus failed (see {folder / 'icarus.log'})")
    return [str(verilator / "model")], ["vvp", "-n", str(vvp)]


def simulate(simulator, folder, name, cycles, amplitude=0.0, dc=0.0):
    bits = folder / f"{name}.bits"
    command = [*simulator, f"+cycles={cycles}", f"+points={POINTS}", f"+bin={TONE_BIN}",
               f"+amplitude={amplitude:.12g}", f"+dc={dc:.12g}", f"+bits={bits}"]
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return spectrum.read_bits(bits, cycles), elapsed


def portability(verilator, icarus, folder):
    amplitude = 10 ** (-6 / 20)
    fast, _ = simulate(verilator, folder, "verilator_short", PORTABILITY_CYCLES, amplitude)
    slow, _ = simulate(icarus, folder, "icarus_short", PORTABILITY_CYCLES, amplitude)
    differ = int(np.count_nonzero(fast != slow))
    print(f"icarus_verilator_differ = {differ}")
    if differ:
        raise BenchError(f"Icarus and Verilator differ in {differ} of {PORTABILITY_CYCLES} bits for seed {SEED}")


def sndr_sweep(models, folder):
    """SNDR at every amplitude for each seed's model, and its mean over the seeds."""
    table, busy, cycles_run = [], 0.0, 0
    for level in AMPLITUDES_DBFS:
        amplitude = spectrum.FULL_SCALE * 10 ** (level / 20)
        runs = []
        for seed, model in models.items():
            bits, elapsed = simulate(model, folder, f"sine_{-level}_seed{seed}", SETTLE + POINTS, amplitude)
            busy += elapsed
            cycles_run += SETTLE + POINTS
            runs.append(spectrum.sndr(spectrum.bits_to_volts(bits[SETTLE:]), TONE_BIN))
        table.append((level, float(np.mean(runs)), runs))
    return table, busy, cycles_run


def peak(table, column=None):
    """Amplitude and SNDR of the highest point, of the mean or of one seed's column."""
    rows = [(level, mean if column is None else runs[column]) for level, mean, runs in table]
    return max(rows, key=lambda row: row[1])


def build_seeds(parameters, folder):
    verilator, icarus = build(parameters, folder, SEED)
    models = {SEED: verilator}
    for seed in SEEDS:
        if seed != SEED:
            models[seed], _ = build(parameters, folder, seed, icarus=False)
    return models, icarus


def model_bench(folder):
    parameters, sources = fit(folder, noise=True)
    summary = []
    report(parameters, sources, summary)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    models, icarus = build_seeds(parameters, folder)
    verilator = models[SEED]
    portability(verilator, icarus, folder)

    # SNDR against amplitude, the mean of the seeds at each point
    table, busy, cycles_run = sndr_sweep(models, folder)
    with open(folder / "sndr.csv", "w") as out:
        out.write("amplitude_dbfs,sndr_db," + ",".join(f"sndr_seed{seed}_db" for seed in models) + "\n")
        for level, mean, runs in table:
            out.write(f"{level},{mean:.3f}," + ",".join(f"{value:.3f}" for value in runs) + "\n")
    summary.append(f"SNDR against amplitude (model, 2.5 kHz band, tone at 579.8 Hz, seeds {' '.join(map(str, models))}):")
    for level, mean, runs in table:
        summary.append(f"  {level:4d} dBFS  mean {mean:6.2f} dB  " + " ".join(f"{value:6.2f}" for value in runs))
    print("\n".join(summary[-len(table) - 1:]))
    for level, mean, _ in table:
        print(f"sndr_{'m' if level < 0 else ''}{abs(level)}_db = {mean:.3f}")
    peak_level, peak_sndr = peak(table)
    single_level, single = peak(table, list(models).index(SEED))
    print(f"sndr_peak_dbfs = {peak_level}")
    print(f"sndr_peak_db = {peak_sndr:.3f}")
    print(f"sndr_peak_single_dbfs = {single_level}")
    print(f"sndr_peak_single_db = {single:.3f}")

    # spectrum at the peak, for the datasheet
    bits = spectrum.read_bits(folder / f"sine_{-peak_level}_seed{SEED}.bits", SETTLE + POINTS)
    with open(folder / "peak_spectrum.csv", "w") as out:
        out.write(f"# model, seed {SEED}, {peak_level} dBFS at 579.8 Hz, Hann window, 65536 points\n")
        out.write("frequency_hz,level_dbfs\n")
        for frequency, level in spectrum.reduced_spectrum(spectrum.bits_to_volts(bits[SETTLE:])):
            out.write(f"{frequency:.1f},{level:.2f}\n")

    # DC sweep
    rows = []
    for vin in DC_INPUTS:
        bits, elapsed = simulate(verilator, folder, "dc", SETTLE + DC_WINDOW, dc=vin)
        busy += elapsed
        cycles_run += SETTLE + DC_WINDOW
        measured = spectrum.density(bits[SETTLE:])
        rows.append((vin, measured, (measured - transistor_density.ideal(vin)) * 100))
    with open(folder / "dc_sweep.csv", "w") as out:
        out.write("vin_v,density,error_pct_fs\n")
        for vin, measured, error in rows:
            out.write(f"{vin:.2f},{measured:.6f},{error:.4f}\n")
    worst = max(rows, key=lambda row: abs(row[2]))
    summary.append(f"DC sweep: worst error {worst[2]:+.4f} % FS at {worst[0]:+.2f} V over {len(rows)} inputs")
    summary.append(f"peak SNDR {peak_sndr:.2f} dB at {peak_level} dBFS (mean of {len(models)} seeds), "
                   f"{single:.2f} dB at {single_level} dBFS (seed {SEED} alone)")
    print(summary[-2])
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"sweep_error_pct = {abs(worst[2]):.4f}")
    print(f"model_cycles_per_s = {cycles_run / busy:.4g}")


def density_bench(folder):
    # transistors, one input a run, one after the other
    power, elapsed = {}, 0.0
    for tag, vin in DENSITY_INPUTS.items():
        power_on = vin == 0.0
        figures, took = run_deck(f"density_{tag}", ROOT / "benches" / "density.sp", folder,
                                 ["c1_start_mv", "c2_start_mv", "power_uw", "power_vdd_uw", "power_vref_uw"],
                                 {"vin": vin, "power_on": int(power_on)})
        elapsed += took
        power[tag] = figures

        # An .ic that misses the filter's nets (a renamed label) would leave
        # the input's charge on c1 and c2, worth several % FS in the window.
        for name in ("c1_start_mv", "c2_start_mv"):
            print(f"{name[:-3]}_{tag}_mv = {figures[name]:.4g}")
            if not power_on and abs(figures[name]) > START_LIMIT_MV:
                raise BenchError(f"the balanced run at {vin * 1e3:+.0f} mV starts with {figures[name]:.3g} mV "
                                 f"across {name[:2]}, more than {START_LIMIT_MV:g} mV")

    # transistor figures
    transistor = transistor_density.density(folder)
    for name, value in transistor.items():
        print(f"{name} = {value:.6g}")
    highest = max(power, key=lambda tag: power[tag]["power_uw"])
    for tag in DENSITY_INPUTS:
        print(f"power_{tag}_uw = {power[tag]['power_uw']:.6g}")
    for name in ("power_uw", "power_vdd_uw", "power_vref_uw"):
        print(f"{name} = {power[highest][name]:.6g}")

    # the noiseless model at the same inputs, fitted at the corner
    parameters, sources = fit(folder, noise=False)
    report(parameters, sources, [])
    verilator, _ = build(parameters, folder, icarus=False)
    differences = []
    weight = transistor_density.weights()
    for tag, vin in DENSITY_INPUTS.items():
        bits, _ = simulate(verilator, folder, f"agree_{tag}", transistor_density.RISES, dc=vin)
        model = float(weight @ bits[transistor_density.SETTLE:transistor_density.RISES] / weight.sum())
        print(f"model_d_{tag} = {model:.6g}")
        differences.append(abs(model - transistor[f"d_{tag}"]))
    print(f"agreement_pct = {max(differences) * 100:.6g}")

    # A 320-cycle model run is mostly start-up, so the model's speed is taken
    # from one run as long as the amplitude sweep's.
    _, took = simulate(verilator, folder, "speed", SETTLE + POINTS, dc=0.0)
    model_speed = (SETTLE + POINTS) / took
    transistor_speed = len(DENSITY_INPUTS) * transistor_density.RISES / elapsed
    print(f"model_cycles_per_s = {model_speed:.4g}")
    print(f"transistor_cycles_per_s = {transistor_speed:.4g}")
    print(f"speed_ratio = {model_speed / transistor_speed:.4g}")


def macro_cells():
    """signoff's cells for the corner, which must carry the input matrix."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not re.search(r"^\.subckt\s+binmod_inmux\s", netlist.read_text(), re.M | re.I):
        raise BenchError(f"{netlist} has no binmod_inmux; chop_residual must list it among its cells")
    return netlist


def chop_bench(folder):
    # transistors, the straight and the crossed phase on one mismatch draw
    cells = macro_cells()

    # The two phases run side by side, one ngspice thread each, so that a
    # sample is not CI's longest job. Each run_deck would count the other's
    # CPU too, so the decks' CPU is taken once around both.
    deck_cpu, before = DECK_CPU[0], children_cpu()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CHOP_PHASES)) as pool:
        runs = {phase: pool.submit(run_deck, f"chop_{phase}", ROOT / "benches" / "chop.sp", folder,
                                   ["c1_start_mv", "c2_start_mv", "filter_in_mv"],
                                   {"vin": CHOP_INPUT, "chop": chop}, netlist=cells)
                for phase, chop in CHOP_PHASES.items()}
        results = {phase: run.result() for phase, run in runs.items()}
    DECK_CPU[0] = deck_cpu + children_cpu() - before

    for phase, (figures, _) in results.items():
        print(f"filter_in_{phase}_mv = {figures['filter_in_mv']:.6g}")
        for name in ("c1_start_mv", "c2_start_mv"):
            print(f"{name[:-3]}_{phase}_mv = {figures[name]:.4g}")
            if abs(figures[name]) > START_LIMIT_MV:
                raise BenchError(f"the {phase} phase starts with {figures[name]:.3g} mV across {name[:2]}, "
                                 f"more than {START_LIMIT_MV:g} mV")

    for name, value in transistor_density.chop(folder).items():
        print(f"{name} = {value:.6g}")

    # The noiseless model's step between the input and 1 mV above it is the
    # window's resolution there.
    parameters, sources = fit(folder, noise=False)
    if os.environ.get("SIGNOFF_SEED"):
        sources["OFFSET"] = f"comp_offset offset_mv, the core alone under mismatch seed {os.environ['SIGNOFF_SEED']}"
    report(parameters, sources, [])
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    verilator, _ = build(parameters, folder, icarus=False)
    weight = transistor_density.weights()
    levels = []
    for vin in (CHOP_INPUT, CHOP_INPUT + CHOP_STEP):
        tag = f"p{round(vin * 1e3)}"
        bits, _ = simulate(verilator, folder, f"model_{tag}", transistor_density.RISES, dc=vin)
        levels.append(float(weight @ bits[transistor_density.SETTLE:transistor_density.RISES] / weight.sum()))
        print(f"model_d_{tag} = {levels[-1]:.6g}")
    print(f"resolution_pct = {abs(levels[1] - levels[0]) * 100:.6g}")


def unset_signoff_variable():
    """The first of the variables that signoff sets for a command bench that is not set, or None."""
    return next((name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)), None)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["model", "density", "chop"])
    args = parser.parse_args()
    name = unset_signoff_variable()
    if name:
        print(f"model_bench: {name} is not set; run it through signoff", file=sys.stderr)
        return 2
    for tool in ("ngspice", "verilator", "iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"model_bench: {tool} is not on PATH", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if args.bench == "model":
            model_bench(folder)
        elif args.bench == "chop":
            chop_bench(folder)
        else:
            density_bench(folder)
        report_cpu()
    except (BenchError, MeasureError) as error:
        print(f"model_bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
