"""CPU minutes that scripts/cpu_table.py counts in the run folders of tests/cases/cpu_table."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cpu_table.py"
CASES = ROOT / "tests" / "cases" / "cpu_table"


def table(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)


def test_known_total():
    # 30 + 90 + 120 s of decks, 60 s of flow, a faulted sample of 60 s and
    # the model bench's one deck of 6 s
    result = table("run")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| comp_offset | tt_1v20_27 | 2 | 2.00 |" in lines
    assert "| comp_offset (faults/comp_input_default_size) | tt_1v20_27 | 1 | 1.00 |" in lines
    assert "| model | tt_1v20_27 | 1 | 0.10 |" in lines
    assert "| Total | | 6 | 6.10 |" in lines


def test_unseen_runs_listed():
    result = table("run")
    assert "- spec/model/tt_1v20_27/passives" in result.stdout
    assert "- spec/model/tt_1v20_27" in result.stdout.splitlines()


@pytest.mark.parametrize("case, reason", [
    ("missing", "no ngspice_cpu.txt"),
    ("garbled", "can't read"),
    ("flow_garbled", "as its own CPU in seconds"),
    ("no_log", "no run.log"),
])
def test_unreadable_fails(case, reason):
    result = table(case)
    assert result.returncode != 0
    assert reason in result.stderr
