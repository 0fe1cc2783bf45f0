"""The figures that scripts/decim_flow.py reads from the flow's logs and its own timing runs."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("decim_flow", ROOT / "scripts" / "decim_flow.py")
decim_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decim_flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 498.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 111.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

TIMING_LOG = """[INFO RCX-0443] 2090 nets finished
unannotated drivers with a net: {unannotated}
worst setup slack: {setup}
worst hold slack: {hold}
"""

ANNOTATION = """Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found {partial} partially unannotated drivers.
"""


def routed(folder, last, recorded):
    logs, results = folder / "logs", folder / "results"
    logs.mkdir()
    results.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": recorded}))
    (results / "5_2_route.odb").write_bytes(b"odb")
    return results, logs


def timed(folder, setup="235.3368", hold="0.1269", unannotated=0, partial=0, checks=""):
    folder.mkdir(exist_ok=True)
    (folder / "timing.log").write_text(TIMING_LOG.format(unannotated=unannotated, setup=setup, hold=hold))
    (folder / "parasitics.rpt").write_text(ANNOTATION.format(partial=partial))
    (folder / "check_setup.rpt").write_text(checks)
    return folder


@pytest.mark.parametrize("last", [0, 7])
def test_route_violations_are_the_last_iteration(tmp_path, last):
    assert decim_flow.route_violations(*routed(tmp_path, last, last)) == last


def test_route_violations_must_agree_with_the_metrics(tmp_path):
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(*routed(tmp_path, 0, 3))


def test_missing_route_log_fails(tmp_path):
    results, logs = routed(tmp_path, 0, 0)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(results, logs)


def test_route_log_without_a_count_fails(tmp_path):
    results, logs = routed(tmp_path, 0, 0)
    (logs / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(decim_flow.FlowError):
        decim_flow.route_violations(results, logs)


def test_corner_slack_reads_both_figures(tmp_path):
    assert decim_flow.corner_slack(timed(tmp_path), "fast") == (235.3368, 0.1269)


def test_negative_slack_is_kept(tmp_path):
    assert decim_flow.corner_slack(timed(tmp_path, hold="-0.0421"), "fast") == (235.3368, -0.0421)


@pytest.mark.parametrize("fault", [
    {"setup": "1e+30"},
    {"hold": "nan"},
    {"unannotated": 3},
    {"partial": 1},
    {"checks": "Warning: There are 4 unclocked register/latch pins.\n"},
])
def test_bad_corner_report_fails(tmp_path, fault):
    with pytest.raises(decim_flow.FlowError):
        decim_flow.corner_slack(timed(tmp_path, **fault), "slow")


def test_missing_hold_line_fails(tmp_path):
    folder = timed(tmp_path)
    text = (folder / "timing.log").read_text()
    (folder / "timing.log").write_text(text.replace("worst hold slack", "worst hold"))
    with pytest.raises(decim_flow.FlowError):
        decim_flow.corner_slack(folder, "slow")


def test_error_in_timing_log_fails(tmp_path):
    folder = timed(tmp_path)
    with open(folder / "timing.log", "a") as log:
        log.write("[ERROR STA-2204] get_property NULL is not an object.\n")
    with pytest.raises(decim_flow.FlowError):
        decim_flow.corner_slack(folder, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_each_figure_from_its_own_corner(order):
    slacks = {"slow": (235.3, 0.376), "fast": (238.0, 0.127)}
    assert decim_flow.worst({corner: slacks[corner] for corner in order}) == (235.3, 0.127)


def test_worst_of_no_corner_fails():
    with pytest.raises(decim_flow.FlowError):
        decim_flow.worst({})
