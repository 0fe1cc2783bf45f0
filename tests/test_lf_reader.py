"""The model bench's reading of an extraction-style netlist of binmod_lf (tests/cases/lf_extracted)."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "lf_extracted" / "binmod_lf.spice"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

UNIT_R = 30e3
UNIT_BODY = 2e-15
MIM = 7.5e-12
MIM_LEAK = 60e-12


def fake_deck(name, deck, folder, needed):
    """Stands in for ngspice: a unit rppd is 30 kOhm with 2 fF of body, a cap_cmim 7.5 pF."""
    figures = {}
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"\S+_fix a(\d+) b\d+ .*?(rppd|cap_cmim)\b", line)
        if not match:
            continue
        index, model = match.groups()
        if model == "rppd":
            figures[f"g{index}"], figures[f"c{index}"] = 1 / UNIT_R, UNIT_BODY
        else:
            figures[f"g{index}"], figures[f"c{index}"] = MIM_LEAK, MIM
    assert all(key in figures for key in needed)
    return figures, 0.0


@pytest.fixture
def values(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    monkeypatch.setattr(model_bench, "run_deck", fake_deck)
    return model_bench.passive_values(tmp_path)


def test_series_units_add(values):
    assert values["rin"] == pytest.approx(4 * UNIT_R)
    assert values["rfb"] == pytest.approx(4 * UNIT_R)
    assert values["rsh"] == pytest.approx(2 * UNIT_R)
    assert values["r2"] == pytest.approx(4 * UNIT_R)
    assert values["rz"] == pytest.approx(UNIT_R)


def test_floating_capacitors(values):
    # two cap_cmim each, plus the wire between x1p and x1n
    assert values["c1"] == pytest.approx(2 * MIM + 0.4e-15)
    assert values["c2"] == pytest.approx(2 * MIM)


def test_other_capacitance_loads_its_node(values):
    # x1: 210 fF to VSS, the bodies of rin, rfb, rsh and r2 (14 units), the
    # inner nets of rin (1 fF a side) and the p side's couplings to DACP and
    # OUTP and between an r2 and a rin inner net (counted at both ends)
    p_side = 210e-15 + 14 * UNIT_BODY + 1e-15 + 0.3e-15 + 0.15e-15 + 2 * 0.05e-15
    n_side = 210e-15 + 14 * UNIT_BODY + 1e-15
    assert values["cp1"] == pytest.approx((p_side + n_side) / 2)
    # z: 200 fF and rz's body
    assert values["cp2"] == pytest.approx(200e-15 + UNIT_BODY)


def test_unplaced_resistor_stops(monkeypatch, tmp_path):
    text = CASE.read_text().replace(".ends", "X99 DACP DACN VSS rppd l=58.8u w=0.5u\n.ends")
    netlist = tmp_path / "binmod_lf.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(model_bench, "run_deck", fake_deck)
    with pytest.raises(model_bench.BenchError, match="no place for: X99"):
        model_bench.passive_values(tmp_path)
