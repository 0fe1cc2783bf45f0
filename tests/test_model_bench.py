"""The density bench's own handling of its deck."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

DECK = ROOT / "benches" / "density.sp"


def test_each_run_sets_its_input_and_start():
    lines = DECK.read_text().splitlines()
    for vin, power_on in ((-0.4, 0), (0.0, 1), (0.4, 0)):
        changed = model_bench.set_parameters(lines, {"vin": vin, "power_on": power_on}, DECK)
        assert f".param vin={vin:.10g}" in changed
        assert f".param power_on={power_on}" in changed
        assert len(changed) == len(lines)
        assert [line for line in changed if not line.startswith((".param vin=", ".param power_on="))] == \
               [line for line in lines if not line.startswith((".param vin=", ".param power_on="))]


def test_balanced_start_is_conditional():
    text = DECK.read_text()
    condition, balanced = text.index(".if (power_on)"), text.index(".else")
    for net in ("xmod.xlf.x1p", "xmod.xlf.x1n", "xmod.xlf.zp", "xmod.xlf.zn"):
        assert balanced < text.index(f"v({net})=") < text.index(".endif")
    assert condition < balanced


def test_a_parameter_the_deck_lacks_stops_the_bench():
    with pytest.raises(model_bench.BenchError, match="vcm_in"):
        model_bench.set_parameters([".param vin=0"], {"vin": 0.4, "vcm_in": 0.6}, "deck.sp")
