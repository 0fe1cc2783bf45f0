"""Chains of rppd strips reduced to a few devices each (scripts/reduce_filter.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import reduce_filter  # noqa: E402
from merge_fingers import number  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = {"rzspec": 35e-6, "lhead": 0.86e-6, "cpx": 25e-18}
FILTER = CASES / "lf_extracted" / "binmod_lf.spice"


def reduced(text, segments=1, ends=1):
    lines, counts = reduce_filter.reduce_netlist(text, KIT, segments, ends)
    devices = {}
    capacitors = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and "rppd" in words:
            devices[words[0]] = (words[1:4], dict(word.split("=") for word in words[5:]))
        elif words and words[0][0] in "cC":
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(words[3])
    return lines, counts, devices, capacitors


def test_chains_keep_their_end_strips():
    lines, counts, devices, _ = reduced(FILTER.read_text())
    assert counts == (8, 28, 22)

    # rinp: four strips from INP to x1p, the middle two in one device
    assert devices["X0"] == (["INP", "rppd_rinp_1_r2", "VSS"], {"l": "58.8u", "w": "0.5u"})
    nets, values = devices["X1"]
    assert nets == ["rppd_rinp_1_r2", "rppd_rinp_3_r2", "VSS"]
    assert number(values["l"]) == pytest.approx(2 * 58.8e-6)
    assert float(values["rzspec"]) == pytest.approx(2 * 35e-6)
    assert float(values["lhead"]) == pytest.approx(2 * 0.86e-6)
    assert float(values["cpx"]) == pytest.approx(25e-18 * (117.6 + 1.72 + 1.0) / (117.6 + 1.72 + 0.5))
    assert devices["X3"] == (["rppd_rinp_3_r2", "x1p", "VSS"], {"l": "58.8u", "w": "0.5u"})
    assert "X2" not in devices

    # rsh has two strips, which stay as they are, as do rz and the dummy
    assert devices["X8"] == (["x1p", "rppd_rshp_1_r2", "VSS"], {"l": "58.8u", "w": "0.5u"})
    assert devices["X14"] == (["OUTP", "zp", "VSS"], {"l": "58.8u", "w": "0.5u"})
    assert devices["X30"][0] == ["VSS", "VSS", "VSS"]
    assert not any("rppd_rinp_2_r2" in line for line in lines)
    assert lines[-1].startswith(".ends")


def test_segments_without_end_strips():
    _, counts, devices, capacitors = reduced(FILTER.read_text(), segments=2, ends=0)
    assert counts == (8, 28, 16)
    assert devices["X0"][0] == ["INP", "rppd_rinp_2_r2", "VSS"]
    assert devices["X2"][0] == ["rppd_rinp_2_r2", "x1p", "VSS"]

    # 50 aF from the first joint of r2p to the first of rinp joins their middles
    assert capacitors[("rppd_r2p_2_r2", "rppd_rinp_2_r2")] == pytest.approx(50e-18)
    with pytest.raises(reduce_filter.ReduceError, match="joint"):
        reduce_filter.reduce_netlist(FILTER.read_text(), KIT, 1, 0)


def test_inner_capacitance_goes_to_the_nearest_joint():
    _, _, _, capacitors = reduced(FILTER.read_text())

    # rinp_2 lies halfway between the joints and goes to the first
    assert capacitors[("VSS", "rppd_rinp_1_r2")] == pytest.approx(1e-15)
    assert capacitors[("INP", "VSS")] == pytest.approx(3.4e-15)
    assert capacitors[("VSS", "x1p")] == pytest.approx(2.1e-13)
    assert capacitors[("rppd_r2p_1_r2", "rppd_rinp_1_r2")] == pytest.approx(50e-18)
    assert capacitors[("x1n", "x1p")] == pytest.approx(0.4e-15)


def test_coupling_within_one_joint_goes_to_vss_twice():
    text = FILTER.read_text().replace("Cw8 rppd_r2p_1_r2 rppd_rinp_1_r2 5e-17", "Cw8 rppd_rinp_1_r2 rppd_rinp_2_r2 5e-17")
    _, _, _, capacitors = reduced(text)
    assert capacitors[("VSS", "rppd_rinp_1_r2")] == pytest.approx(1e-15 + 2 * 50e-18)


def test_flat_macro_keeps_nets_that_touch_other_devices():
    text = (CASES / "reduce_filter" / "macro.spice").read_text()
    _, counts, devices, capacitors = reduced(text, segments=2, ends=0)
    assert counts == (1, 3, 2)
    assert devices["X1"][0] == ["VINP", "a/net_2", "VSS"]
    assert devices["X3"][0] == ["a/net_2", "a/x1p", "VSS"]
    assert "X4" in devices and "X5" in devices and "X2" not in devices
    assert capacitors[("VSS", "a/net_2")] == pytest.approx(3e-15)
    assert capacitors[("CLK", "a/net_2")] == pytest.approx(0.6e-15)
    assert capacitors[("a/float", "a/net_2")] == pytest.approx(1.2e-15)

    # three strips with their ends kept leave nothing to join
    _, counts, devices, _ = reduced(text)
    assert counts == (1, 3, 3)
    assert "X2" in devices


def test_every_capacitor_is_kept():
    text = FILTER.read_text()
    before = sum(number(line.split()[3]) for line in text.splitlines() if line.startswith("C"))
    _, _, _, capacitors = reduced(text)
    assert sum(capacitors.values()) == pytest.approx(before, rel=1e-9)


@pytest.mark.parametrize("case, reason", [("garbled.spice", "number"), ("truncated.spice", "no .ends"),
                                          ("loop.spice", "loop")])
def test_unreadable_netlists_fail(case, reason):
    with pytest.raises(reduce_filter.ReduceError, match=reason):
        reduce_filter.reduce_netlist((CASES / "reduce_filter" / case).read_text(), KIT)


def test_unequal_strips_and_missing_chains_fail():
    text = FILTER.read_text()
    with pytest.raises(reduce_filter.ReduceError, match="unequal widths"):
        reduce_filter.reduce_netlist(text.replace("X1 rppd_rinp_1_r2 rppd_rinp_2_r2 VSS rppd l=58.8u w=0.5u",
                                                  "X1 rppd_rinp_1_r2 rppd_rinp_2_r2 VSS rppd l=58.8u w=1u"), KIT)
    with pytest.raises(reduce_filter.ReduceError, match="other than l and w"):
        reduce_filter.reduce_netlist(text.replace("X5 rppd_rfbp_1_r2 rppd_rfbp_2_r2 VSS rppd l=58.8u w=0.5u",
                                                  "X5 rppd_rfbp_1_r2 rppd_rfbp_2_r2 VSS rppd l=58.8u w=0.5u m=2"), KIT)
    with pytest.raises(reduce_filter.ReduceError, match="no chain"):
        reduce_filter.reduce_netlist(".subckt a b c\nR1 b c 1k\n.ends\n", KIT)
    with pytest.raises(reduce_filter.ReduceError, match="no subcircuit"):
        reduce_filter.reduce_netlist("R1 b c 1k\n", KIT)


def test_command_fails_without_a_netlist(tmp_path):
    kit = tmp_path / "resistors_mod.lib"
    kit.write_text(".subckt rppd 1 2 bn\n.param w=0.5e-6\n+lhead=0.86e-6\n+rzspec=35e-6\n+cpx=25e-18\n"
                   "+ax=175e-18\nNR1 1 bn 2 dt res_rppd\n.ends rppd\n")
    assert reduce_filter.kit_defaults(kit) == KIT
    out = tmp_path / "out.spice"
    assert reduce_filter.main([str(tmp_path / "missing.spice"), str(out), "--kit", str(kit)]) == 1
    assert not out.exists()
    assert reduce_filter.main([str(FILTER), str(out), "--kit", str(kit), "--segments", "1"]) == 0
    # 22 devices for the chains, rz on each side, the dummy and four MIMs
    assert sum(line.startswith("X") for line in out.read_text().splitlines()) == 22 + 2 + 1 + 4
