#!/usr/bin/env python3
"""binmod_sinc3 through the stock ORFS flow for ihp-sg13g2, then its routed slack at each corner."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_INPUTS = ROOT / "flow" / "binmod_sinc3"
CORES = 2

# each corner with its Liberty list in the flow and the kit's RC extremes
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
RCX_RULES = "ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.{}.magic.rules"

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def make(work, arguments, log):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW_INPUTS / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "FLOW_VARIANT=base", *arguments]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"'make {' '.join(arguments)}' exited {done.returncode}, see {log}")
    return log.read_text()


def flow_variable(work, name):
    text = make(work, ["-s", f"print-{name}"], work / f"print_{name}.log")
    found = re.search(rf"(?m)^{name}: (.*)$", text)
    if not found or not found[1].split():
        raise FlowError(f"the flow gives no {name}")
    return found[1].split()


def read_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    return float(found[-1])


def route_violations(results, logs):
    # the router's own count after its last iteration
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    count = read_number(log.read_text(), rf"Number of violations = ({NUMBER})", f"violation count in {log}")

    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if recorded is None or recorded != count:
        raise FlowError(f"{metrics} gives {recorded} violations against {count:g} in the log")
    if not (results / "5_2_route.odb").is_file():
        raise FlowError("the routed database is missing")
    return int(count)


def corner_timing(work, odb, corner):
    liberty_key, rc = CORNERS[corner]
    folder = work / "timing" / corner
    folder.mkdir(parents=True)
    rules = Path(os.environ["PDK_ROOT"]) / RCX_RULES.format(rc)
    if not rules.is_file():
        raise FlowError(f"{rules} is missing")

    environment = dict(os.environ,
                       TIMING_LIBERTY=" ".join(flow_variable(work, liberty_key)),
                       TIMING_ODB=str(odb), TIMING_SDC=str(FLOW_INPUTS / "constraint.sdc"),
                       TIMING_RCX_RULES=str(rules), TIMING_FOLDER=str(folder))
    log = folder / "timing.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(FLOW_INPUTS / "timing.tcl")],
                              cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return corner_slack(folder, corner)


def corner_slack(folder, corner):
    """Worst setup and hold slack of one corner's timing folder."""
    log = folder / "timing.log"
    text = log.read_text()
    if re.search(r"(?m)^\[?ERROR", text):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")

    # every net of the routed design carries parasitics
    annotation = (folder / "parasitics.rpt").read_text()
    partial = re.search(r"(?m)^Found (\d+) partially unannotated drivers", annotation)
    unannotated = read_number(text, r"(?m)^unannotated drivers with a net: (\d+)$", "annotation count")
    if not partial or int(partial[1]) or unannotated:
        raise FlowError(f"nets without parasitics at the {corner} corner, see {folder}/parasitics.rpt")

    # no register or port left out of the timing
    checks = (folder / "check_setup.rpt").read_text().strip()
    if checks:
        raise FlowError(f"check_setup at the {corner} corner: {checks.splitlines()[0]}")

    setup = read_number(text, rf"(?m)^worst setup slack: ({NUMBER})$", f"setup slack at the {corner} corner")
    hold = read_number(text, rf"(?m)^worst hold slack: ({NUMBER})$", f"hold slack at the {corner} corner")
    for slack in (setup, hold):
        if abs(slack) > 1e6:
            raise FlowError(f"no constrained path at the {corner} corner (slack {slack:g})")
    return setup, hold


def worst(slacks):
    """Least setup and least hold slack over the corners, each from its own corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def design_size(logs):
    metrics = json.loads((logs / "6_report.json").read_text())
    size = [metrics.get(f"finish__design__{key}") for key in
            ("instance__count__stdcell", "instance__area__stdcell", "core__area")]
    if not all(isinstance(value, (int, float)) for value in size):
        raise FlowError("6_report.json lacks the cell count or the areas")
    return size


def main():
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME must name the ORFS flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decim_flow").resolve()
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if work == flow_home or flow_home in work.parents:
        raise FlowError("the flow must not run inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # the flow, then the timing
    start = time.monotonic()
    make(work, ["finish"], work / "flow.log")

    results = work / "results" / "ihp-sg13g2" / "binmod_sinc3" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "binmod_sinc3" / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"{odb} is missing")
    violations = route_violations(results, logs)
    cells, cell_area, core_area = design_size(logs)

    # routed timing, one corner a session
    slacks = {corner: corner_timing(work, odb, corner) for corner in CORNERS}
    setup, hold = worst(slacks)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells:.0f}")
    print(f"cell_area_um2 = {cell_area:.0f}")
    print(f"core_area_um2 = {core_area:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        sys.exit(1)
